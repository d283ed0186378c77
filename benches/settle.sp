* settle: ccbridge from the tank's steady state with VCTRL preset mid-range
* ============================================================================
* settle.sp   drain at turn-on, shoot-through, efficiency, controller current
* ============================================================================

Xdut CLK RSTN TX1 TX2 VDDP1 VDDP2 VDRV VDDC VSS VCTRL1 VCTRL2 NT1 NT2 ccbridge
.param cycles = 20
.param steps  = 200
.include benches/closed_loop.inc
.csparam preset_ok = {preset_ok}

* both loop filters held at half the supply for the first cycle
VRST RSTN  0 {vdd}
VMID VMID  0 {vdd/2}
VHLD HOLD  0 PWL(0 {vdd} {period} {vdd} {period+1n} 0)
SH1  VCTRL1 VMID HOLD 0 hold
SH2  VCTRL2 VMID HOLD 0 hold
.model hold sw vt={vdd/2} vh=0 ron=100 roff=1e12
.tran {period/steps} {cycles*period} uic

.control
set num_threads=1
alterparam ptemp = $temp
reset
if preset_ok = 0
  echo "settle: no tank preset for this corner, supply and coupling"
  quit
end
run
.endc
.include benches/turn_on.inc
.include benches/power.inc

.end
