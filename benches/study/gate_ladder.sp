* gate_ladder: lumped gates against RC-ladder gates of the power fingers
* ============================================================================
* gate_ladder.sp   effect of the gate poly resistance on the bridge
* ============================================================================
* Both bridges run side by side on identical tanks and gate drives. The
* ladder bridge cuts every stripe into eight segments of salicided poly.

.param k   = 0.05
.include build/bench/params.sp
.include build/netlist/bridge.spice
.include build/netlist/bridge_ladder.spice
.param deadtime = {tdead}
.param cycles   = 40
.csparam period = {1/freq}
.csparam cycles = {cycles}
.csparam vdd    = {vdd}

.subckt rig TX1 TX2 NT1 NT2 VDDP1 VDDP2 VSS
.include benches/tank.inc
.include benches/drive.inc
.ends rig

XA TX1 TX2 NT1 NT2 VDDP1 VDDP2 VSS bridge
XRA TX1 TX2 NT1 NT2 VDDP1 VDDP2 VSS rig
XB TXB1 TXB2 NTB1 NTB2 VDDPB1 VDDPB2 VSSB bridge_ladder
XRB TXB1 TXB2 NTB1 NTB2 VDDPB1 VDDPB2 VSSB rig

.tran {1/freq/2000} {cycles/freq}

.control
set num_threads=1
foreach coupling 0.05 0.12
  alterparam k = $coupling
  reset
  run
  let t1 = (cycles - 5) * period
  let t2 = cycles * period
  echo coupling $coupling
  let pout = (v(tx1) - v(tx2)) * i(v.xra.vl1)
  let pin  = -vdd * (i(v.xra.vp1) + i(v.xra.vp2)) - v(nt1) * i(v.xra.vg1) - v(nt2) * i(v.xra.vg2)
  let ist  = -i(v.xra.vp1) * (v(nt1) gt 0.25 * vdd) - i(v.xra.vp2) * (v(nt2) gt 0.25 * vdd)
  let idd  = -i(v.xra.vp1) - i(v.xra.vp2)
  let poutb = (v(txb1) - v(txb2)) * i(v.xrb.vl1)
  let pinb  = -vdd * (i(v.xrb.vp1) + i(v.xrb.vp2)) - v(ntb1) * i(v.xrb.vg1) - v(ntb2) * i(v.xrb.vg2)
  let istb  = -i(v.xrb.vp1) * (v(ntb1) gt 0.25 * vdd) - i(v.xrb.vp2) * (v(ntb2) gt 0.25 * vdd)
  let iddb  = -i(v.xrb.vp1) - i(v.xrb.vp2)
  meas tran eout integ pout from=t1 to=t2
  meas tran ein integ pin from=t1 to=t2
  meas tran qst integ ist from=t1 to=t2
  meas tran qdd integ idd from=t1 to=t2
  meas tran eoutb integ poutb from=t1 to=t2
  meas tran einb integ pinb from=t1 to=t2
  meas tran qstb integ istb from=t1 to=t2
  meas tran qddb integ iddb from=t1 to=t2
  meas tran von1 find v(tx1) when v(nt1)=vdd/4 rise=last
  meas tran von2 find v(tx2) when v(nt2)=vdd/4 rise=last
  meas tran vonb1 find v(txb1) when v(ntb1)=vdd/4 rise=last
  meas tran vonb2 find v(txb2) when v(ntb2)=vdd/4 rise=last
  let lumped_efficiency_pct = 100 * eout / ein
  let lumped_shoot_pct = 100 * qst / qdd
  let lumped_vds_on_pct = 50 * (von1 + von2 + abs(von1 - von2)) / vdd
  let ladder_efficiency_pct = 100 * eoutb / einb
  let ladder_shoot_pct = 100 * qstb / qddb
  let ladder_vds_on_pct = 50 * (vonb1 + vonb2 + abs(vonb1 - vonb2)) / vdd
  print lumped_efficiency_pct lumped_shoot_pct lumped_vds_on_pct
  print ladder_efficiency_pct ladder_shoot_pct ladder_vds_on_pct
  destroy all
end
.endc

.end
