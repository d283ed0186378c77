* ============================================================================
* gpd.inc   ripple of VCTRL1 while the VCDL runs, for gpd.tcl
* ============================================================================
* Included after mechanism.inc in a loopstep deck. Prints for every cycle
* the span of VCTRL1 over the first 0.45 period, while half 1's VCDL runs,
* in mV. The cycles before the charge step show the ripple of a settled
* loop.

.control
let c = 1
while c < cycles - 1
  let s = c * period
  let e = s + 0.45 * period
  meas tran top1 max v(vctrl1) from=$&s to=$&e
  meas tran low1 min v(vctrl1) from=$&s to=$&e
  let span = 1e3 * (top1 - low1)
  echo "ripple $&c $&span"
  let c = c + 1
end
.endc
