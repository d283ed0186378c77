* lock_known: drains that settle at known cycles after the release
* ============================================================================
* lock_known.sp   second computation of lock_cycles
* ============================================================================
* The test writes point.sp with vdd, settle1 and settle2, the cycles from
* which each drain is low, and spike and spike_pct, a cycle in which TX2
* comes back up and its level in % of vdd. It copies benches/turn_on.inc
* and benches/lock.inc beside this deck.
*
* NT1 rises at 0.1 and NT2 at 0.6 period. Each drain is at 40 % of vdd up
* to its settle cycle and 5 % after it, and TX2 is at spike_pct around
* NT2's rise in the spike cycle. RSTN is released in cycle 2. By hand:
*   lock       = max(settle1, settle2), or spike + 1 if spike_pct > 10
*                and the spike is not earlier
*   lock_cycles = lock - 2, printed only if lock <= cycles - 10 = 8

.include point.sp
.param period  = {1/6.78e6}
.param cycles  = 18
.param release = 2
.param high    = {0.40*vdd}
.param low     = {0.05*vdd}
.param bump    = {(spike_pct-5)*vdd/100}
.csparam period  = {period}
.csparam cycles  = {cycles}
.csparam vdd     = {vdd}
.csparam release = {release}

* gates
VG1 NT1 0 PULSE(0 {vdd} {0.1*period} 1n 1n {0.3*period} {period})
VG2 NT2 0 PULSE(0 {vdd} {0.6*period} 1n 1n {0.3*period} {period})

* drains, TX2 with its spike
VD1 TX1 0  PWL(0 {high} {settle1*period} {high} {settle1*period+1n} {low})
VD2 D2  0  PWL(0 {high} {settle2*period} {high} {settle2*period+1n} {low})
VX2 TX2 D2 PWL(0 0 {(spike+0.5)*period} 0 {(spike+0.5)*period+1n} {bump}
+              {(spike+0.7)*period} {bump} {(spike+0.7)*period+1n} 0)

.tran {period/200} {cycles*period}
.save v(nt1) v(nt2) v(tx1) v(tx2)

.control
set num_threads=1
run
.endc
.include turn_on.inc
.include lock.inc
.end
