* loopstep: charge step into VCTRL1 from the predicted lock
* ============================================================================
* loopstep.sp   loop unity-gain frequency at the lock voltage
* ============================================================================

Xdut CLK RSTN TX1 TX2 VDDP1 VDDP2 VDRV VDDC VSS VCTRL1 VCTRL2 NT1 NT2 ccbridge
.param cycles = 16
.param steps  = 200
.param step   = 6
.param dv     = 0.06
.include benches/closed_loop.inc
.csparam preset_ok = {preset_ok}
.csparam vlock     = {vlock1_pt}
.csparam step      = {step}

* loop filters held at the predicted lock voltage for the first cycle
VRST RSTN   0 {vdd}
VLK1 VLOCK1 0 {vlock1_pt}
VLK2 VLOCK2 0 {vlock2_pt}
VHLD HOLD   0 PWL(0 {vdd} {period} {vdd} {period+1n} 0)
SH1  VCTRL1 VLOCK1 HOLD 0 hold
SH2  VCTRL2 VLOCK2 HOLD 0 hold
.model hold sw vt={vdd/2} vh=0 ron=100 roff=1e12

* dv taken off C_F early in the cycle, away from the pump. A lower VCTRL1
* lengthens the deadtime, which the detector answers in proportion; a
* shorter one switches hard, and the detector's DN then no longer follows
* the error.
ISTP VCTRL1 0 PULSE(0 10u {(step+0.2)*period} 0.1n 0.1n {dv*cf/10u} {cycles*period})
.tran {period/steps} {cycles*period} uic

.control
set num_threads=1
alterparam ptemp = $temp
reset
if preset_ok = 0
  echo "loopstep: no tank preset for this corner, supply and coupling"
  quit
end
if vlock = 0
  echo "loopstep: no predicted lock voltage for this corner, supply and coupling"
  quit
end
run
.endc
.include benches/fu.inc

.end
