* duty_known: gate waveforms of a known duty through the bench's duty measure
* ============================================================================
* duty_known.sp   second computation of maxdelay.duty
* ============================================================================
* The test writes point.sp with vdd and the two duties, and copies
* benches/duty.inc beside this deck. Each gate is a trapezoid with 1 ns
* edges whose high time at half the supply is its duty times the period.

.include point.sp
.param period = {1/6.78e6}
.param cycles = 6
.csparam period = {period}
.csparam cycles = {cycles}
.csparam vdd    = {vdd}

VG1 NT1 0 PULSE(0 {vdd} {0.1*period} 1n 1n {duty1*period-1n} {period})
VG2 NT2 0 PULSE(0 {vdd} {0.6*period} 1n 1n {duty2*period-1n} {period})
.tran {period/1000} {cycles*period}
.include duty.inc
.end
