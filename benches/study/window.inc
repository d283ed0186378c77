* ============================================================================
* window.inc   settle figures of every shorter window of one long run
* ============================================================================
* Included after turn_on.inc. For each window end n from 9 cycles to the
* run's end it prints, on one line, the figures that a settle run of n
* cycles would print: vds_on_pct over cycles n-8 to n-1 and efficiency,
* shoot-through and controller current over the last five cycles.

.control
let pout = (v(tx1) - v(tx2)) * i(vl1)
let pin  = -vdd * (i(vp1) + i(vp2) + i(vdc) + i(vdr))
let ist  = -i(vp1) * (v(nt1) gt 0.25 * vdd) - i(vp2) * (v(nt2) gt 0.25 * vdd)
let idd  = -i(vp1) - i(vp2)
let n = 9
while n le cycles
  let worst = -1000
  let missed = 0
  let c = n - 8
  while c < n
    let missed = missed + (drain1[c] le -1000) + (drain2[c] le -1000)
    let worst = max(worst, max(drain1[c], drain2[c]))
    let c = c + 1
  end
  let t1 = (n - 5) * period
  let t2 = n * period
  meas tran weout integ pout from=t1 to=t2
  meas tran wein  integ pin  from=t1 to=t2
  meas tran wqst  integ ist  from=t1 to=t2
  meas tran wqdd  integ idd  from=t1 to=t2
  meas tran widc  avg i(vdc) from=t1 to=t2
  let weff  = 100 * weout / wein
  let wshot = 100 * wqst / wqdd
  let wctl  = -1e6 * widc
  if missed > 0
    let worst = -1000
  end
  echo "window $&n $&worst $&weff $&wshot $&wctl"
  let n = n + 1
end
.endc
