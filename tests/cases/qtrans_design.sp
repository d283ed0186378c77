sg13_hv transition charge of one bridge at its drawn widths
* ============================================================================
* qtrans_design.sp   second computation of the sized transition charge
* ============================================================================
* The test writes point.sp (the corner library, .temp, vdd, np, nn and the
* tank current) and copies char/qtrans_core.sp beside this deck.

.include point.sp
.include qtrans_core.sp
.csparam t0     = t0
.csparam itank  = itank

VDD  vdd 0 {vdd}
VNT2 nt2 0 PWL(0 {vdd} {t0} {vdd} {t0+edge} 0)
XB   tx1 tx2 nt2 vdd core np={np} nn={nn}
IT   tx1 tx2 PWL(0 0 1n {itank})

.control
set num_threads=1
tran 5p 120n
meas tran tzero when v(tx1)=0 fall=1
let q_need = itank * (tzero - t0)
print q_need
.endc
.end
