* ============================================================================
* latch.inc   window latch held at the operating point
* ============================================================================
* Needs vdd as a vector and a transient with an operating point. ngspice
* drops an .ic on a node that it does not know with a warning alone, so
* the run stops unless the latch starts in the held state.

.ic v(xdut.xctrl_w1)=0 v(xdut.xctrl_w2)={vdd}
.save v(xdut.xctrl_w1) v(xdut.xctrl_w2)

.control
meas tran latch_w1 find v(xdut.xctrl_w1) at=0
meas tran latch_w2 find v(xdut.xctrl_w2) at=0
if (latch_w1 > vdd / 4) | (latch_w2 < 3 * vdd / 4)
  echo "latch: the window latch was not held at the operating point"
  quit
end
.endc
