* ============================================================================
* jitter.inc   NT1 and NT2 falls against the clock at a fixed VCTRL
* ============================================================================
* Included after the run. Prints the time of each gate's fall through half
* the supply after the start of every cycle from the third, and the spread
* of each, the latest less the earliest. The first two cycles are left out:
* the bias of the VCDL and the pump settles from the uic state in them.

.control
let c = 2
let first1 = 1
while c < cycles
  let from = c * period
  meas tran fall1 when v(nt1)=vdd/2 fall=1 td=$&from
  meas tran fall2 when v(nt2)=vdd/2 fall=1 td=$&from
  let off1 = fall1 - from
  let off2 = fall2 - from
  echo "fall $&c $&off1 $&off2"
  if first1
    let low1 = off1
    let high1 = off1
    let low2 = off2
    let high2 = off2
    let first1 = 0
  end
  let low1 = min(low1, off1)
  let high1 = max(high1, off1)
  let low2 = min(low2, off2)
  let high2 = max(high2, off2)
  let c = c + 1
end
let spread1_ns = 1e9 * (high1 - low1)
let spread2_ns = 1e9 * (high2 - low2)
print spread1_ns spread2_ns
.endc
