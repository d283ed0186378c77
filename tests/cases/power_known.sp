* power_known: bridge supplies and load of known currents and powers
* ============================================================================
* power_known.sp   second computation of the power.inc figures
* ============================================================================
* The test writes point.sp with vdd, rload, rdrv, rctrl, and the pulses
* drawn from VDDP1 and VDDP2 on top of their main pulses: shoot1 and shoot2
* in A, starting at shoot1_at and shoot2_at in periods. It copies
* benches/power.inc beside this deck.
*
* NT1 is high from 0.1 to 0.4 and NT2 from 0.6 to 0.9 period. VDDP1 and
* VDDP2 each give 0.4 A from 0.45 to 0.55 period, while neither gate is
* high, and a shoot pulse is 0.1 period wide. TX1 and TX2 are opposite
* squares of vdd into RLOAD through VL1. VDDC also gives 1 mA before the
* last five cycles, which must not count. Over the last five, by hand:
*   P_out          = vdd^2 / rload, less 0.09 % in the 0.1 ns edges
*   I_in           = 0.08 + 0.1 (shoot1 + shoot2) + vdd / rdrv + vdd / rctrl
*   efficiency_pct = 100 P_out / (vdd I_in)
*   shoot_pct      = 100 Q_st / (0.08 + 0.1 (shoot1 + shoot2)), Q_st the
*                    0.1 shootn of each pulse inside its own leg's gate
*   controller_ua  = 1e6 vdd / rctrl

.include point.sp
.param period = {1/6.78e6}
.param cycles = 7
.param edge   = 0.1n
.param width  = {0.1*period-edge}
.param early  = {(cycles-5)*period}
.csparam period = {period}
.csparam cycles = {cycles}
.csparam vdd    = {vdd}

* supplies
VP1 VDDP1 0 {vdd}
VP2 VDDP2 0 {vdd}
VDR VDRV  0 {vdd}
VDC VDDC  0 {vdd}

* gates
VG1 NT1 0 PULSE(0 {vdd} {0.1*period} {edge} {edge} {0.3*period-edge} {period})
VG2 NT2 0 PULSE(0 {vdd} {0.6*period} {edge} {edge} {0.3*period-edge} {period})

* supply currents
IM1 VDDP1 0 PULSE(0 0.4 {0.45*period} {edge} {edge} {width} {period})
IM2 VDDP2 0 PULSE(0 0.4 {0.45*period} {edge} {edge} {width} {period})
IS1 VDDP1 0 PULSE(0 {shoot1} {shoot1_at*period} {edge} {edge} {width} {period})
IS2 VDDP2 0 PULSE(0 {shoot2} {shoot2_at*period} {edge} {edge} {width} {period})
RDR VDRV  0 {rdrv}
RDC VDDC  0 {rctrl}
IDC VDDC  0 PWL(0 1m {early-edge} 1m {early} 0)

* bridge outputs and load
VT1 TX1 0   PULSE(0 {vdd} 0 {edge} {edge} {0.5*period-edge} {period})
VT2 TX2 0   PULSE({vdd} 0 0 {edge} {edge} {0.5*period-edge} {period})
VL1 TX1 P1  0
RL  P1  TX2 {rload}

.tran {period/400} {cycles*period}
.save v(nt1) v(nt2) v(tx1) v(tx2)
.save i(vp1) i(vp2) i(vl1) i(vdc) i(vdr)

.control
set num_threads=1
run
.endc
.include power.inc
.end
