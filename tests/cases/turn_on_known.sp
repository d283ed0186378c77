* turn_on_known: drains of known level at each NMOS turn-on
* ============================================================================
* turn_on_known.sp   second computation of vds_on_pct
* ============================================================================
* The test writes point.sp with vdd, the drain levels own1, cross1, own2 and
* cross2 in % of vdd, stop1 and stop2, the cycles from which each gate
* stays low, and spike and spike_pct, a cycle in which TX1 stands at
* spike_pct around NT1's rise. It copies benches/turn_on.inc beside this
* deck.
*
* NT1 rises at 0.1 and NT2 at 0.6 period. TX1 holds own1 from the cycle
* start to past NT1's rise and cross1 through NT2's rise, TX2 holds own2
* around NT2's rise and cross2 through NT1's. Before the last eight cycles
* both drains sit 50 % of vdd higher. So, by hand:
*   vds_on_pct = max(own1, own2), or spike_pct if larger and the spike
*                lies in the last eight cycles
* and nothing is printed if stop1 or stop2 is below cycles.

.include point.sp
.param period = {1/6.78e6}
.param cycles = 11
.param early  = {(cycles-8)*period}
.param bump   = {(spike_pct-own1)*vdd/100}
.csparam period = {period}
.csparam cycles = {cycles}
.csparam vdd    = {vdd}

* gates, each held below ground from its stop cycle
VG1 G1  0  PULSE(0 {vdd} {0.1*period} 1n 1n {0.3*period} {period})
VS1 NT1 G1 PWL(0 0 {stop1*period} 0 {stop1*period+1n} {-vdd})
VG2 G2  0  PULSE(0 {vdd} {0.6*period} 1n 1n {0.3*period} {period})
VS2 NT2 G2 PWL(0 0 {stop2*period} 0 {stop2*period+1n} {-vdd})

* drains, raised before the last five cycles
VD1 D1  0  PULSE({cross1*vdd/100} {own1*vdd/100} 0 1n 1n {0.25*period} {period})
VE1 E1  D1 PWL(0 {vdd/2} {early} {vdd/2} {early+1n} 0)
VX1 TX1 E1 PWL(0 0 {(spike+0.02)*period} 0 {(spike+0.02)*period+1n} {bump}
+              {(spike+0.2)*period} {bump} {(spike+0.2)*period+1n} 0)
VD2 D2  0  PULSE({cross2*vdd/100} {own2*vdd/100} {0.5*period} 1n 1n {0.25*period} {period})
VE2 TX2 D2 PWL(0 {vdd/2} {early} {vdd/2} {early+1n} 0)

.tran {period/200} {cycles*period}
.save v(nt1) v(nt2) v(tx1) v(tx2)

.control
set num_threads=1
run
.endc
.include turn_on.inc
.end
