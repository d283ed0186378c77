* ============================================================================
* open_loop.inc   tank, fixed-deadtime drive and measures of the open loop
* ============================================================================
* The including deck places the bridge on TX1 TX2 NT1 NT2 VDDP1 VDDP2 VSS.
* The run starts from the tank preset of its corner, supply and coupling.

.include build/bench/params.sp
.param deadtime = {tdead_pt}
.param cycles   = 12
.param steps    = 1000
.include benches/tank.inc
.include benches/drive.inc
.csparam period    = {period}
.csparam cycles    = {cycles}
.csparam vdd       = {vdd}
.csparam rrect     = {rrect}
.csparam preset_ok = {preset_ok}

.save v(tx1) v(tx2) v(nt1) v(nt2) v(s3) i(vp1) i(vp2) i(vl1) i(vg1) i(vg2)
.tran {period/steps} {cycles*period} uic

.control
set num_threads=1

* preset of this corner, by its temperature
alterparam ptemp = $temp
reset
if preset_ok = 0
  echo "open_loop: no tank preset for this corner, supply and coupling"
  quit
end
run
let t1 = (cycles - 5) * period
let t2 = cycles * period

* power out of the bridge and in from the supplies and gate drives
let pout = (v(tx1) - v(tx2)) * i(vl1)
let pin  = -vdd * (i(vp1) + i(vp2)) - v(nt1) * i(vg1) - v(nt2) * i(vg2)
meas tran eout integ pout from=t1 to=t2
meas tran ein  integ pin  from=t1 to=t2
let efficiency_pct = 100 * eout / ein
print efficiency_pct

* power into R_RECT
let pload = v(s3) * v(s3) / rrect
meas tran eload integ pload from=t1 to=t2
let p_load_mw = 1e3 * eload / (t2 - t1)
print p_load_mw

* PMOS current while the same leg's NMOS gate is on
let ist = -i(vp1) * (v(nt1) gt 0.25 * vdd) - i(vp2) * (v(nt2) gt 0.25 * vdd)
let idd = -i(vp1) - i(vp2)
meas tran qst integ ist from=t1 to=t2
meas tran qdd integ idd from=t1 to=t2
let shoot_pct = 100 * qst / qdd
print shoot_pct
.endc
.include benches/turn_on.inc
