* tank: input impedance of the bench tank over the coupling range
* ============================================================================
* tank.sp   .ac of the coupled tank at 26 couplings
* ============================================================================

.include build/bench/params.sp
.param vdd = 3.3
.param k   = 0.05
.include benches/tank.inc

* unit drive across the primary, TX2 held at ground
VDRV TX1 0 dc 0 ac 1
VRET TX2 0 0

.ac lin 1 {freq} {freq}

.control
set num_threads=1

* k from 0.05 to 0.3 in steps of 0.01
let index = 0
while index lt 26
  let coupling = (5 + index) / 100
  alterparam k = $&coupling
  reset
  run
  let zeq    = 1 / i(vl1)
  let zeq_re = real(zeq)
  let zeq_im = imag(zeq)
  echo "k $&coupling zeq_re $&zeq_re zeq_im $&zeq_im"
  let index = index + 1
end
.endc

.end
