* preset_tank: ideal-switch bridge on the coupled tank, run from rest
* ============================================================================
* preset_tank.sp   second computation of the tank preset
* ============================================================================
* The test writes point.sp (tank values, vdd, k, rsw, tswing, cycles and zero
* presets) and copies benches/tank.inc beside this deck.

.include point.sp
.include tank.inc

VS  TXA TX2 PULSE({vdd} {-vdd} 0 {tswing} {tswing} {period/2-tswing} {period})
RSW TXA TX1 {rsw}

.csparam period = {period}
.csparam cycles = {cycles}
.save i(vl1) i(l2) v(p1) v(p2) v(s1) v(s2) v(s3)

* Trapezoidal integration of this tank grew without bound after about 20
* cycles, so the deck integrates with Gear.
.options method=gear
.tran {period/2000} {cycles*period} 0 {period/2000}

.control
set num_threads=1
run
let t1 = (cycles - 1) * period
let t2 = cycles * period

* fundamental of the tank current over the last cycle
let omega  = 2 * pi / period
let cosine = i(vl1) * cos(omega * time)
let sine   = i(vl1) * sin(omega * time)
meas tran fa integ cosine from=t1 to=t2
meas tran fb integ sine from=t1 to=t2
let i1_pk = 2 * sqrt(fa * fa + fb * fb) / period
let i1_re = 2 * fa / period
let i1_im = -2 * fb / period
print i1_pk i1_re i1_im

* state at the last clock edge, and each one's amplitude over the last cycle
let il1 = i(vl1)
let il2 = i(l2)
let vc1 = v(p1) - v(p2)
let vc2 = v(s1) - v(s2)
let vca = v(s3)
foreach name il1 il2 vc1 vc2 vca
  meas tran {$name}_end find {$name} at=t2
  meas tran {$name}_top max {$name} from=t1 to=t2
  meas tran {$name}_bottom min {$name} from=t1 to=t2
end
.endc
.end
