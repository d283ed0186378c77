* settle: ccbridge from the tank's steady state at the predicted lock
* ============================================================================
* settle.sp   drain at turn-on, shoot-through, efficiency, controller current
* ============================================================================

Xdut CLK RSTN TX1 TX2 VDDP1 VDDP2 VDRV VDDC VSS VCTRL1 VCTRL2 NT1 NT2 ccbridge
.param cycles = 40
.param steps  = 200
.include benches/closed_loop.inc
.csparam preset_ok = {preset_ok}
.csparam vlock     = {vlock1_pt}

* Both loop filters are held for the first cycle at the lock voltage that
* swadt predicts for this corner, supply and coupling. swadt refuses a
* sizing whose lock lies closer than its margin to the pump's range, so the
* preset always lies inside that range.
VRST RSTN   0 {vdd}
VLK1 VLOCK1 0 {vlock1_pt}
VLK2 VLOCK2 0 {vlock2_pt}
VHLD HOLD   0 PWL(0 {vdd} {period} {vdd} {period+1n} 0)
SH1  VCTRL1 VLOCK1 HOLD 0 hold
SH2  VCTRL2 VLOCK2 HOLD 0 hold
.model hold sw vt={vdd/2} vh=0 ron=100 roff=1e12
.tran {period/steps} {cycles*period} uic

* At ff_cold a run that switches hard in every cycle, as with the planted
* fault vcdl_stage_dropped, stops on a timestep too small at the default
* charge tolerance (doc/budget.md section 5), so ff_cold keeps 1e-15 C as
* start does. The option is set after the reset, which reloads the defaults.
.control
set num_threads=1
alterparam ptemp = $temp
reset
if $temp < 0
  option chgtol=1e-15
end
if preset_ok = 0
  echo "settle: no tank preset for this corner, supply and coupling"
  quit
end
if vlock = 0
  echo "settle: no predicted lock voltage for this corner, supply and coupling"
  quit
end
run
.endc
.include benches/turn_on.inc
.include benches/power.inc

.end
