* maxdelay: ccbridge with both loop filters held at the supply
* ============================================================================
* maxdelay.sp   NMOS gate duty at the VCDL's maximum delay
* ============================================================================

Xdut CLK RSTN TX1 TX2 VDDP1 VDDP2 VDRV VDDC VSS VCTRL1 VCTRL2 NT1 NT2 ccbridge
.include build/bench/params.sp
.param cycles = 6
.param steps  = 200
.include benches/tank.inc
.csparam period = {period}
.csparam cycles = {cycles}
.csparam vdd    = {vdd}

* clock, supplies, and VCTRL forced through its ports
VCK  CLK    0 PULSE(0 {vdd} 0 0.2n 0.2n {period/2-0.2n} {period})
VRST RSTN   0 {vdd}
VDC  VDDC   0 {vdd}
VDR  VDRV   0 {vdd}
VC1  VCTRL1 0 {vdd}
VC2  VCTRL2 0 {vdd}

* The tank starts from the typical corner's preset: the gate timing does
* not depend on its state. 1 Tohm from every node keeps the extracted
* controller's first step solvable. With trapezoidal integration the run at
* ff_cold 2.5 V stopped on a timestep too small at a node of the extracted
* VSS network; Gear runs every point.
.options rshunt=1e12 method=gear
.save v(nt1) v(nt2)
.tran {period/steps} {cycles*period} uic
.include benches/duty.inc

.end
