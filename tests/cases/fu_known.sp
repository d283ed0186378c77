* fu_known: VCTRL1 settling by a known ratio a cycle after a charge step
* ============================================================================
* fu_known.sp   second computation of fu_khz
* ============================================================================
* The test writes point.sp with ratio, the 1 - g by which the error on
* VCTRL1 falls at each pump action. It copies benches/fu.inc beside this
* deck.
*
* VCTRL1 rests at 1.5 V. The charge step adds 0.1 V at 0.2 period into
* cycle 2, and each pump action at the half period from then on leaves
* ratio times the error before it. VCTRL1 is flat at every 0.1 period, so
* every per-cycle change after the step is ratio times the one before and,
* by hand:
*   fu_khz = -ln(ratio) 6.78e6 / (2 pi) / 1e3   for 0 < ratio < 1
* and nothing is printed for a ratio of 1 (no pump action) or below 0
* (changes of alternating sign).

.include point.sp
.param period = {1/6.78e6}
.param cycles = 8
.param step   = 2
.param rest   = 1.5
.param error0 = 0.1
.param error1 = {error0*ratio}
.param error2 = {error1*ratio}
.param error3 = {error2*ratio}
.param error4 = {error3*ratio}
.param error5 = {error4*ratio}
.param error6 = {error5*ratio}
.csparam period = {period}
.csparam cycles = {cycles}
.csparam step   = {step}

VC1 VCTRL1 0 PWL(0 {rest}
+   {(step+0.2)*period} {rest}        {(step+0.2)*period+1n} {rest+error0}
+   {(step+0.5)*period} {rest+error0} {(step+0.5)*period+1n} {rest+error1}
+   {(step+1.5)*period} {rest+error1} {(step+1.5)*period+1n} {rest+error2}
+   {(step+2.5)*period} {rest+error2} {(step+2.5)*period+1n} {rest+error3}
+   {(step+3.5)*period} {rest+error3} {(step+3.5)*period+1n} {rest+error4}
+   {(step+4.5)*period} {rest+error4} {(step+4.5)*period+1n} {rest+error5}
+   {(step+5.5)*period} {rest+error5} {(step+5.5)*period+1n} {rest+error6})

.tran {period/200} {cycles*period}
.save v(vctrl1)

.control
set num_threads=1
run
.endc
.include fu.inc
.end
