* ============================================================================
* power.inc   efficiency, shoot-through and controller current
* ============================================================================
* Needs period, cycles and vdd as vectors after the run, and the saved
* currents of VP1, VP2 (tank.inc), VDC, VDR and VL1. Everything is taken
* over the last five cycles.

.control
let t1 = (cycles - 5) * period
let t2 = cycles * period

* power out of the bridge and in from every supply
let pout = (v(tx1) - v(tx2)) * i(vl1)
let pin  = -vdd * (i(vp1) + i(vp2) + i(vdc) + i(vdr))
meas tran eout integ pout from=t1 to=t2
meas tran ein  integ pin  from=t1 to=t2
let efficiency_pct = 100 * eout / ein
print efficiency_pct

* PMOS current while the same leg's NMOS gate is on
let ist = -i(vp1) * (v(nt1) gt 0.25 * vdd) - i(vp2) * (v(nt2) gt 0.25 * vdd)
let idd = -i(vp1) - i(vp2)
meas tran qst integ ist from=t1 to=t2
meas tran qdd integ idd from=t1 to=t2
let shoot_pct = 100 * qst / qdd
print shoot_pct

meas tran idc avg i(vdc) from=t1 to=t2
let controller_ua = -1e6 * idc
print controller_ua
.endc
