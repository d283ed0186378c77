* vcdl_sweep: trial VCDL stage delay against VCTRL
* ============================================================================
* vcdl_sweep.sp   rising-edge delay of the trial VCDL stage
* ============================================================================

.param vctrl = 0
.param rbias = 300k
.param wsteal = 0.5u
.param lsteal = 8u
.param wcap = 4u
.param lcap = 8u
.csparam vdd = {vdd}

.subckt inv in out vdd vss wn=1u wp=2u nl=0.45u pl=0.4u
XMP out in vdd vdd sg13_hv_pmos w={wp} l={pl} ng=1
XMN out in vss vss sg13_hv_nmos w={wn} l={nl} ng=1
.ends inv

VDD VDD 0 {vdd}
VC VCTRL 0 {vctrl}
VIN IN 0 PULSE(0 {vdd} 5n 0.2n 0.2n 147.3n 295n)
Rb VDD NB {rbias}
XMb NB NB 0 0 sg13_hv_nmos w=1u l=2u ng=1
XMc NB VCTRL 0 0 sg13_hv_nmos w={wsteal} l={lsteal} ng=1
XMsp X IN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMsn X IN S 0 sg13_hv_nmos w=1u l=0.45u ng=1
XMss S NB 0 0 sg13_hv_nmos w=1u l=2u ng=1
XMcap 0 X 0 0 sg13_hv_nmos w={wcap} l={lcap} ng=1
Xv1 X VO VDD 0 inv
Xv2 VO NVO VDD 0 inv

.tran 0.05n 600n

.control
set num_threads=1
foreach v 0 0.6 0.9 1.2 1.5 1.8 2.1 2.4 2.7 3.0
  alterparam vctrl = $v
  reset
  run
  meas tran tin when v(in)=vdd/2 rise=2
  meas tran tout when v(vo)=vdd/2 rise=2
  let delay_ns = (tout - tin) * 1e9
  echo vctrl $v
  print delay_ns
  destroy all
end
.endc
.end
