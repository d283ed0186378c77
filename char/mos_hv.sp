sg13_hv power switch characterisation
* -----------------------------------------------------------------------------
* mos_hv.sp   sg13_hv switch on-resistance, charges and threshold
* -----------------------------------------------------------------------------

* corner, temperature and supply from the runner
.include corner.sp
.include mos_hv_switch.sp
.csparam vdd     = vdd
.csparam width   = width
.csparam nlength = nlength
.csparam plength = plength

* The PMOS source and bulk sit at 0 V and its gate and drain go negative,
* which is the same bias as source and bulk at vdd.

* on-resistance and threshold, drain at 0.1 V
vndrain ndrain 0 0.1
vngate  ngate  0 {vdd}
xnon    ndrain ngate 0 nswitch
vpdrain pdrain 0 -0.1
vpgate  pgate  0 {-vdd}
xpon    pdrain pgate 0 pswitch

* gate charge, drain and source at 0 V
* The ramps are short so that junction and channel leakage stay out of the
* integrals. The PSP models are quasi-static, so the charge does not depend on
* the ramp rate.
vngateq ngateq 0 pwl(0 0 1n 0 11n {vdd})
xngq    0 ngateq 0 nswitch
vpgateq pgateq 0 pwl(0 0 1n 0 11n {-vdd})
xpgq    0 pgateq 0 pswitch

* drain charge, gate off
vndrainq ndrainq 0 pwl(0 0 1n 0 11n {vdd})
xndq     ndrainq 0 0 nswitch
vpdrainq pdrainq 0 pwl(0 0 1n 0 11n {-vdd})
xpdq     pdrainq 0 0 pswitch

.control
set num_threads=1
let width_um = width*1e6

* drawn lengths
let nmos_length = nlength*1e6
let pmos_length = plength*1e6
echo "nmos_l_um = $&nmos_length"
echo "pmos_l_um = $&pmos_length"

* threshold currents, 100 nA W/L
let nmos_target = 100n*width/nlength
let pmos_target = 100n*width/plength

* on-resistance
op
let nmos_ron = 0.1*width_um/(-i(vndrain))
let pmos_ron = 0.1*width_um/i(vpdrain)
echo "nmos_ron_ohm_um = $&nmos_ron"
echo "pmos_ron_ohm_um = $&pmos_ron"

* threshold
dc vngate 0 $&vdd 1m
let nmos_id = -i(vndrain)
meas dc nmos_vgs find v(ngate) when nmos_id=$&nmos_target
echo "nmos_vth_v = $&nmos_vgs"
dc vpgate 0 -$&vdd -1m
let pmos_id  = i(vpdrain)
meas dc pmos_vgs find v(pgate) when pmos_id=$&pmos_target
let pmos_vth = -pmos_vgs
echo "pmos_vth_v = $&pmos_vth"

* gate and drain charge
tran 10p 15n
meas tran nmos_gate_q  integ i(vngateq)  from=0 to=15n
meas tran pmos_gate_q  integ i(vpgateq)  from=0 to=15n
meas tran nmos_drain_q integ i(vndrainq) from=0 to=15n
meas tran pmos_drain_q integ i(vpdrainq) from=0 to=15n
let nmos_cg = -nmos_gate_q/vdd/width_um
let pmos_cg = pmos_gate_q/vdd/width_um
let nmos_cd = -nmos_drain_q/vdd/width_um
let pmos_cd = pmos_drain_q/vdd/width_um
echo "nmos_cg_f_um = $&nmos_cg"
echo "pmos_cg_f_um = $&pmos_cg"
echo "nmos_cd_f_um = $&nmos_cd"
echo "pmos_cd_f_um = $&pmos_cd"
quit
.endc

.end
