* dead_scan: drain voltage at NMOS turn-on against the fixed deadtime
* ============================================================================
* dead_scan.sp   open-loop scan of the bench deadtime, schematic bridge
* ============================================================================

.param k   = 0.12
.include build/netlist/bridge.spice
Xbridge TX1 TX2 NT1 NT2 VDDP1 VDDP2 VSS bridge
.include build/bench/params.sp
.param deadtime = {tdead}
.param cycles   = 60
.include benches/tank.inc
.include benches/drive.inc
.csparam period = {period}
.csparam cycles = {cycles}
.csparam vdd    = {vdd}
.save v(tx1) v(tx2) v(nt1) v(nt2) i(vp1) i(vp2) i(vl1) i(vg1) i(vg2)
.tran {period/2000} {cycles*period}

.control
set num_threads=1
foreach dead 5e-9 6e-9 7e-9 7.5e-9 8e-9 9e-9 10e-9 12e-9
  alterparam deadtime = $dead
  reset
  run
  let t1 = (cycles - 5) * period
  let t2 = cycles * period
  let pout = (v(tx1) - v(tx2)) * i(vl1)
  let pin  = -vdd * (i(vp1) + i(vp2)) - v(nt1) * i(vg1) - v(nt2) * i(vg2)
  meas tran eout integ pout from=t1 to=t2
  meas tran ein  integ pin  from=t1 to=t2
  meas tran von1 find v(tx1) when v(nt1)=vdd/4 rise=last
  meas tran von2 find v(tx2) when v(nt2)=vdd/4 rise=last
  let efficiency_pct = 100 * eout / ein
  let vds_on_pct = 50 * (von1 + von2 + abs(von1 - von2)) / vdd
  echo scan $dead
  print efficiency_pct vds_on_pct
  destroy all
end
.endc
.end
