* ============================================================================
* turn_on.inc   drain voltage at each NMOS turn-on, per cycle and leg
* ============================================================================
* Needs period, cycles and vdd as vectors after the run. Leaves drain1 and
* drain2, the drain in % of the supply at the leg's gate rise through 25 %
* in each cycle (-1000 where the gate did not rise), and prints vds_on_pct,
* the largest over the last eight cycles, only if both legs turned on in
* each of them. Eight cycles catch a dither of up to eight cycles' period,
* which a shorter read can miss between two of its hard turn-ons.

.control
let drain1 = vector(cycles) * 0 - 1000
let drain2 = vector(cycles) * 0 - 1000

let last1 = -1
meas tran last1 when v(nt1)=vdd/4 rise=last
let n = 1
let more = last1 ge 0
while more
  meas tran at1 when v(nt1)=vdd/4 rise=$&n
  meas tran on1 find v(tx1) when v(nt1)=vdd/4 rise=$&n
  let c = floor(at1 / period)
  let drain1[c] = 100 * on1 / vdd
  let n = n + 1
  let more = (at1 lt last1) & (n le cycles + 2)
end

let last2 = -1
meas tran last2 when v(nt2)=vdd/4 rise=last
let n = 1
let more = last2 ge 0
while more
  meas tran at2 when v(nt2)=vdd/4 rise=$&n
  meas tran on2 find v(tx2) when v(nt2)=vdd/4 rise=$&n
  let c = floor(at2 / period)
  let drain2[c] = 100 * on2 / vdd
  let n = n + 1
  let more = (at2 lt last2) & (n le cycles + 2)
end

let worst = -1000
let missed = 0
let c = cycles - 8
while c < cycles
  let missed = missed + (drain1[c] le -1000) + (drain2[c] le -1000)
  let worst = max(worst, max(drain1[c], drain2[c]))
  let c = c + 1
end
if missed = 0
  let vds_on_pct = worst
  print vds_on_pct
else
  echo "turn_on: a gate did not rise in each of the last eight cycles"
end
.endc
