* measure_check: open-loop measures against second measures on the schematic
* ============================================================================
* measure_check.sp   second measures of the open-loop bench figures
* ============================================================================
* The schematic bridge is drawn here with each NMOS source on its own
* ammeter. While a leg's NMOS gate is on, its PMOS current must equal the
* NMOS source current plus the current that leaves the drain for the tank.
* The bridge output power must equal the power burnt in r1, r2 and R_RECT.
* With a 1 ns deadtime each NMOS turns on with its drain still near VDD.

.param k   = 0.12
.include build/bench/params.sp
.param deadtime = {tdead}
.param cycles   = 40
.include benches/tank.inc
.include benches/drive.inc
.csparam period = {period}
.csparam cycles = {cycles}
.csparam vdd    = {vdd}
.csparam tdead  = {tdead}
.csparam r1     = {r1}
.csparam r2     = {r2}
.csparam rrect  = {rrect}

XMP1 TX1 TX2 VDDP1 VDDP1 sg13_hv_pmos w={p_finger_w} l={p_length} ng=1 m={p_fingers}
XMP2 TX2 TX1 VDDP2 VDDP2 sg13_hv_pmos w={p_finger_w} l={p_length} ng=1 m={p_fingers}
XMN1 TX1 NT1 N1 VSS sg13_hv_nmos w={n_finger_w} l={n_length} ng=1 m={n_fingers}
XMN2 TX2 NT2 N2 VSS sg13_hv_nmos w={n_finger_w} l={n_length} ng=1 m={n_fingers}
VN1 N1 0 0
VN2 N2 0 0

.save v(tx1) v(tx2) v(nt1) v(nt2) v(vddp1) v(s3) i(vp1) i(vp2) i(vl1) i(vn1) i(vn2) i(vg1) i(vg2) @r2[i]
.tran {period/2000} {cycles*period}

.control
set num_threads=1
foreach dead $&tdead 1e-9
  alterparam deadtime = $dead
  reset
  run
  let t1 = (cycles - 5) * period
  let t2 = cycles * period
  let on1 = v(nt1) gt 0.25 * v(vddp1)
  let on2 = v(nt2) gt 0.25 * v(vddp1)
  let ist = -i(vp1) * on1 - i(vp2) * on2
  let ikcl = (i(vn1) + i(vl1)) * on1 + (i(vn2) - i(vl1)) * on2
  let idd = -i(vp1) - i(vp2)
  meas tran qst integ ist from=t1 to=t2
  meas tran qkcl integ ikcl from=t1 to=t2
  meas tran qdd integ idd from=t1 to=t2
  let shoot_pct = 100 * qst / qdd
  let kcl_pct = 100 * qkcl / qdd

  let pout = (v(tx1) - v(tx2)) * i(vl1)
  let pin  = -v(vddp1) * (i(vp1) + i(vp2)) - v(nt1) * i(vg1) - v(nt2) * i(vg2)
  let pburn = i(vl1) * i(vl1) * r1 + @r2[i] * @r2[i] * r2 + v(s3) * v(s3) / rrect
  meas tran eout integ pout from=t1 to=t2
  meas tran ein integ pin from=t1 to=t2
  meas tran eburn integ pburn from=t1 to=t2
  let efficiency_pct = 100 * eout / ein
  let balance_pct = 100 * eburn / ein

  meas tran von1 find v(tx1) when v(nt1)=vdd/4 rise=last
  meas tran von2 find v(tx2) when v(nt2)=vdd/4 rise=last
  let vds_on_pct = 50 * (von1 + von2 + abs(von1 - von2)) / vdd
  echo deadtime $dead
  print shoot_pct kcl_pct efficiency_pct balance_pct vds_on_pct
  destroy all
end
.endc

.end
