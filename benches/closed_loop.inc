* ============================================================================
* closed_loop.inc   ccbridge on the coupled tank, clock and supplies
* ============================================================================
* The including deck places ccbridge, sets cycles and steps, and drives
* RSTN, VCTRL1 and VCTRL2.

.include build/bench/params.sp
.include benches/tank.inc
.csparam period = {period}
.csparam cycles = {cycles}
.csparam vdd    = {vdd}

VCK CLK  0 PULSE(0 {vdd} 0 0.2n 0.2n {period/2-0.2n} {period})
VDC VDDC 0 {vdd}
VDR VDRV 0 {vdd}

* 1 Tohm from every node keeps the first step of the extracted controller
* solvable.
.options rshunt=1e12 method=gear
.save v(tx1) v(tx2) v(nt1) v(nt2) v(vctrl1) v(vctrl2)
.save i(vp1) i(vp2) i(vl1) i(vdc) i(vdr)
