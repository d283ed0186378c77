sg13_hv power switch second measures
* -----------------------------------------------------------------------------
* mos_hv_check.sp   second measures of the switch table figures
* -----------------------------------------------------------------------------

* corner, supply and table thresholds from the runner
.include corner.sp
.include mos_hv_switch.sp
.csparam vdd     = vdd
.csparam width   = width
.csparam nlength = nlength
.csparam plength = plength

* on-resistance slope, drain swept around 0.1 V
vndrain ndrain 0 0.1
vngate  ngate  0 {vdd}
xnon    ndrain ngate 0 nswitch
vpdrain pdrain 0 -0.1
vpgate  pgate  0 {-vdd}
xpon    pdrain pgate 0 pswitch

* drain current at the table threshold
vndrainth ndrainth 0 0.1
vngateth  ngateth  0 {nmos_vth}
xnth      ndrainth ngateth 0 nswitch
vpdrainth pdrainth 0 -0.1
vpgateth  pgateth  0 {-pmos_vth}
xpth      pdrainth pgateth 0 pswitch

* drain capacitance, gate off, small signal on a bias sweep
vndrainac ndrainac 0 dc 0 ac 1
xnac      ndrainac 0 0 nswitch
vpdrainac pdrainac 0 dc 0 ac 1
xpac      pdrainac 0 0 pswitch

.control
set num_threads=1
let width_um    = width*1e6
let nmos_target = 100n*width/nlength
let pmos_target = 100n*width/plength
let points      = 20
let step        = 0
let nmos_sum    = 0
let pmos_sum    = 0

* threshold current
op
let nmos_ratio = -i(vndrainth)/nmos_target
let pmos_ratio = i(vpdrainth)/pmos_target
echo "nmos_id_at_vth_ratio = $&nmos_ratio"
echo "pmos_id_at_vth_ratio = $&pmos_ratio"

* incremental on-resistance at 0.1 V
dc vndrain 0 0.2 1m
let nmos_id = -i(vndrain)
meas dc nmos_high find nmos_id at=0.11
meas dc nmos_low  find nmos_id at=0.09
let nmos_ron = 0.02*width_um/(nmos_high - nmos_low)
echo "nmos_ron_slope_ohm_um = $&nmos_ron"
dc vpdrain 0 -0.2 -1m
let pmos_id = i(vpdrain)
meas dc pmos_high find pmos_id at=-0.11
meas dc pmos_low  find pmos_id at=-0.09
let pmos_ron = 0.02*width_um/(pmos_high - pmos_low)
echo "pmos_ron_slope_ohm_um = $&pmos_ron"

* drain charge as the trapezoidal integral of C(V) over 0 to vdd
* 21 bias points from 0 to vdd. Every ac run opens a new plot, so the sums
* live in the const plot.
repeat 21
  let nmos_bias = vdd*const.step/const.points
  let pmos_bias = -nmos_bias
  alter vndrainac dc = $&nmos_bias
  alter vpdrainac dc = $&pmos_bias
  ac lin 1 1meg 1meg
  let nmos_cap = imag(-i(vndrainac))/(2*pi*1meg)
  let pmos_cap = imag(-i(vpdrainac))/(2*pi*1meg)
  let weight   = 1 - 0.5*((const.step eq 0) + (const.step eq const.points))
  let const.nmos_sum = const.nmos_sum + weight*nmos_cap
  let const.pmos_sum = const.pmos_sum + weight*pmos_cap
  let const.step     = const.step + 1
  destroy
end
let nmos_cd = const.nmos_sum/const.points/width_um
let pmos_cd = const.pmos_sum/const.points/width_um
echo "nmos_cd_ac_f_um = $&nmos_cd"
echo "pmos_cd_ac_f_um = $&pmos_cd"
quit
.endc

.end
