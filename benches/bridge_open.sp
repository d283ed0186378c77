* bridge_open: bridge on the coupled tank with bench gate drive and fixed deadtime
* ============================================================================
* bridge_open.sp   open-loop bridge efficiency and shoot-through
* ============================================================================

.include build/bench/params.sp

.param period = {1/freq}
.param cycles = 60
.param edge   = 0.2n
.param rrect  = {rrect_nom*k/knom}
.csparam period = {period}
.csparam cycles = {cycles}

* ----------------------------------------------------------------------------
* Bridge and supplies
* ----------------------------------------------------------------------------

Xbridge TX1 TX2 NT1 NT2 VDDP1 VDDP2 VSS bridge
VP1  VDDP1 0 {vdd}
VP2  VDDP2 0 {vdd}
VGND VSS   0 0

* NMOS gates, one leg a half period, each after the fixed deadtime
VG1 NT1 0 PULSE(0 {vdd} {tdead} {edge} {edge} {period/2-tdead-edge} {period})
VG2 NT2 0 PULSE(0 {vdd} {period/2+tdead} {edge} {edge} {period/2-tdead-edge} {period})

* ----------------------------------------------------------------------------
* Coupled tank and rectifier load
* ----------------------------------------------------------------------------

VL1 TX1 P1 0
C1  P1  P2  {c1}
R1  P2  P3  {r1}
L1  P3  TX2 {l1}
L2  S1  0   {l2}
C2  S1  S2  {c2}
R2  S2  S3  {r2}
CA  S3  0   {ca}
RL  S3  0   {rrect}
K12 L1 L2 {k}

.save v(tx1) v(tx2) v(nt1) v(nt2) v(vddp1) i(vp1) i(vp2) i(vl1) i(vg1) i(vg2)
.tran {period/2000} {cycles*period}

.control
set num_threads=1
run
let t1 = (cycles - 5) * period
let t2 = cycles * period

* power out of the bridge and in from the supplies and gate drives
let pout = (v(tx1) - v(tx2)) * i(vl1)
let pin  = -v(vddp1) * (i(vp1) + i(vp2)) - v(nt1) * i(vg1) - v(nt2) * i(vg2)
meas tran eout integ pout from=t1 to=t2
meas tran ein  integ pin  from=t1 to=t2
let efficiency_pct = 100 * eout / ein
print efficiency_pct

* PMOS current while the same leg's NMOS gate is on
let on1 = v(nt1) gt 0.25 * v(vddp1)
let on2 = v(nt2) gt 0.25 * v(vddp1)
let ist = -i(vp1) * on1 - i(vp2) * on2
let idd = -i(vp1) - i(vp2)
meas tran qst integ ist from=t1 to=t2
meas tran qdd integ idd from=t1 to=t2
let shoot_pct = 100 * qst / qdd
print shoot_pct
.endc

.end
