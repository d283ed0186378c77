* ============================================================================
* fu.inc   loop unity-gain frequency from a charge step into VCTRL1
* ============================================================================
* Needs period as a vector after the run and step, the cycle in which the
* charge goes in. VCTRL1 is read 0.1 period into each of the three cycles
* after the step, away from the pump, which acts near the half period.
* Each per-cycle change is g times the residual error before it, so the
* second change over the first is 1 - g whatever the final value. Both
* changes must have one sign.

.control
let ta = (step + 1.1) * period
let tb = (step + 2.1) * period
let tc = (step + 3.1) * period
meas tran va find v(vctrl1) at=$&ta
meas tran vb find v(vctrl1) at=$&tb
meas tran vc find v(vctrl1) at=$&tc
let change1 = vb - va
let change2 = vc - vb
let ratio = -1
if change1 * change2 > 0
  let ratio = change2 / change1
end
if ratio > 0
  let fu_khz = -ln(ratio) / (2 * pi * period) / 1e3
  print fu_khz
else
  echo "fu: the changes after the step alternate in sign or vanish"
end
.endc
