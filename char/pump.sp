Charge pump currents against the control voltage
* -----------------------------------------------------------------------------
* pump.sp   UP and DN currents of a pump biased from its own VCDL
* -----------------------------------------------------------------------------
* The pump mirrors the VCDL's diode, whose current falls as VCTRL steals
* from it, so the pump current follows VCTRL. Both pumps take nb from one
* VCDL with its clock low; the VCDL's own VCTRL is swept and each pump's
* output is forced to half the supply, UP held on in one and DN in the
* other.

* corner, temperature and supply from the runner
.include corner.sp
.include ctrl_params.sp
.include ctrl.spice
.csparam supply = {vdd}

VDD VDD 0 {vdd}
VC  VCTRL 0 0
XV  0 XS VCTRL VDD 0 nb vcdl
VUB UPB 0 0
VDN DN 0 {vdd}
VRB RSTB 0 0
VCU CU 0 {vdd/2}
VCD CD 0 {vdd/2}
XPU UPB 0 CU RSTB nb VDD 0 pump
XPD VDD DN CD RSTB nb VDD 0 pump

.control
set num_threads=1
let step = 0.1
echo "pump_step_v = $&step"
dc VC 0 2.0 0.1
let iup = abs(i(vcu)) * 1e6
let idn = abs(i(vcd)) * 1e6
let point = 0
while point < 21
  let up = iup[point]
  let dn = idn[point]
  echo "pump_up_ua_$&point = $&up"
  echo "pump_dn_ua_$&point = $&dn"
  let point = point + 1
end
quit
.endc

.end
