* shoot_ammeter: shoot-through measure against ammeters in the NMOS sources
* ============================================================================
* shoot_ammeter.sp   second measure of the shoot-through charge
* ============================================================================
* The schematic bridge is drawn here with each NMOS source on its own
* ammeter. While a leg's NMOS gate is on, its PMOS current must equal the
* NMOS source current plus the current that leaves the drain for the tank.

.lib cornerMOShv.lib mos_tt
.temp 27
.param vdd = 3.3
.param k   = 0.12
.include build/bench/params.sp
.param deadtime = {tdead}
.param cycles   = 40
.include benches/tank.inc
.csparam period = {period}
.csparam cycles = {cycles}

XMP1 TX1 TX2 VDDP1 VDDP1 sg13_hv_pmos w={p_finger_w} l={p_length} ng=1 m={p_fingers}
XMP2 TX2 TX1 VDDP2 VDDP2 sg13_hv_pmos w={p_finger_w} l={p_length} ng=1 m={p_fingers}
XMN1 TX1 NT1 N1 VSS sg13_hv_nmos w={n_finger_w} l={n_length} ng=1 m={n_fingers}
XMN2 TX2 NT2 N2 VSS sg13_hv_nmos w={n_finger_w} l={n_length} ng=1 m={n_fingers}
VN1 N1 0 0
VN2 N2 0 0

.save v(tx1) v(tx2) v(nt1) v(nt2) v(vddp1) i(vp1) i(vp2) i(vl1) i(vn1) i(vn2)
.tran {period/2000} {cycles*period}

.control
set num_threads=1
foreach dead default 1e-9
  if $dead ne default
    alterparam deadtime = $dead
    reset
  end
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
  echo deadtime $dead
  print shoot_pct kcl_pct
  destroy all
end
.endc

.end
