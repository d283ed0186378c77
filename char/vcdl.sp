VCDL stage delay against its control voltage
* -----------------------------------------------------------------------------
* vcdl.sp   VCDL stage delay against the control voltage
* -----------------------------------------------------------------------------

* corner, temperature and supply from the runner
.include corner.sp
.include ctrl_params.sp
.include ctrl.spice
.param period = {1/6.78e6}
.csparam vdd = {vdd}

VDD VDD 0 {vdd}
VC  VCTRL 0 0
VCK CK 0 PULSE(0 {vdd} 5n 0.2n 0.2n {period/2-0.2n} {period})
XV  CK XS VCTRL VDD 0 NB vcdl

.control
set num_threads=1
let half = vdd / 2
let step = 0.01
echo "vcdl_step_v = $&step"

* The delay runs from the second clock rise to the fall of xs, each at half
* the supply. The clock's fall precharges the stage, so a delay past half a
* period never ends. A failed measure would print an error into the log, so
* the fall is measured only after the lowest xs of that half period has
* shown that it happens.
let point = 0
let passed = 0
while passed = 0
  let vc = point * step
  if vc > vdd
    break
  end
  alter VC dc = $&vc
  tran 0.1n 300n
  meas tran start when v(ck)=$&half rise=2
  meas tran stop when v(ck)=$&half fall=2
  meas tran lowest min v(xs) from=$&start to=$&stop
  if lowest < half
    meas tran finish when v(xs)=$&half fall=1 td=$&start
    let delay = (finish - start) * 1e9
    echo "vcdl_ns_$&point = $&delay"
  else
    echo "vcdl_past_v = $&vc"
    let passed = 1
  end
  destroy tran1
  let point = point + 1
end
quit
.endc

.end
