* power_ac: fundamental drive of the coupled tank through the switches
* ============================================================================
* power_ac.sp   second computation of the power into R_RECT
* ============================================================================
* The test writes point.sp (tank values, vdd, k, rsw and zero presets) and
* copies benches/tank.inc beside this deck.

.include point.sp
.include tank.inc

VS  TXA TX2 AC {4*vdd/3.14159265358979}
RSW TXA TX1 {rsw}
.csparam rrect = {rrect}
.ac lin 1 {freq} {freq}

.control
set num_threads=1
run
let p_load = mag(v(s3)) * mag(v(s3)) / (2 * rrect)
print p_load
.endc
.end
