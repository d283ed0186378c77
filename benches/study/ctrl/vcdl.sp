* vcdl: rising-edge delay of the scheme's VCDL against VCTRL
* ============================================================================
* vcdl.sp   VCDL delay and supply current against the control voltage
* ============================================================================
* Run by benches/study/ctrl/sweep.tcl with a corner header. The delay runs
* from the clock's rise to xs's fall, each at half the supply. A delay past
* half a period never ends, because the clock's fall resets the stage.

.include benches/study/ctrl/ctrl_params.sp
.include benches/study/ctrl/ctrl.spice
.param period = {1/6.78e6}
.csparam period = {period}
.csparam vdd    = {vdd}

VDD VDD 0 {vdd}
VC  VCTRL 0 0
VCK CK 0 PULSE(0 {vdd} 5n 0.2n 0.2n {period/2-0.2n} {period})
XV  CK XS VCTRL VDD 0 NB vcdl

.control
set num_threads=1
let vc = 0
while vc < 2.65
  alter VC dc = $&vc
  tran 0.1n 300n
  let fall = 0
  meas tran rise when v(ck)=vdd/2 rise=2
  meas tran fall when v(xs)=vdd/2 fall=2
  if fall > rise
    let delay_ns = (fall - rise) * 1e9
    echo "vcdl $&vc $&delay_ns"
  end
  destroy tran1
  let vc = vc + 0.05
end
.endc
.end
