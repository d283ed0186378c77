sg13_hv transition charge of the cross-connected bridge
* -----------------------------------------------------------------------------
* qtrans.sp   large-signal charge of one bridge transition, per um
* -----------------------------------------------------------------------------

* corner, temperature and supply from the runner
.include corner.sp
.include qtrans_core.sp
.csparam vdd = vdd
.csparam t0  = t0

* A constant tank current flows from TX1 to TX2 through the bridge of MP1,
* MN2 on. MN2's gate falls at t0 with the bench edge, TX2 swings up, turns
* MP1 off through its gate, and TX1 swings down. The charge drawn from the
* current until TX1 crosses 0 V is the transition's need, which holds the
* junctions, the opposite PMOS gate, both turn-offs and the gate resistance
* of the 400 um stripes. The current ramps up from 0 A over the first
* nanosecond, because a large current at the operating point can flip the
* latch of the two PMOS before the run starts.
.param np     = 2
.param nn     = 8
.param itank  = 1m
VDD  vdd 0 {vdd}
VNT2 nt2 0 PWL(0 {vdd} {t0} {vdd} {t0+edge} 0)
XB   tx1 tx2 nt2 vdd core np={np} nn={nn}
IT   tx1 tx2 PWL(0 0 1n {itank})

.control
set num_threads=1

* PMOS share of the switch width, in ten stripes of 400 um
let pmos_stripes = vector(3)
let pmos_stripes[0] = 2
let pmos_stripes[1] = 5
let pmos_stripes[2] = 8
let shares = pmos_stripes / 10

* tank current per um of total switch width, uA/um
let densities = vector(6)
let densities[0] = 0.5
let densities[1] = 1
let densities[2] = 2
let densities[3] = 4
let densities[4] = 8
let densities[5] = 16

let s = 0
while s < 3
  let share_number = s + 1
  let share = shares[s]
  echo "share_$&share_number = $&share"
  let p = pmos_stripes[s]
  let n = 10 - p
  alterparam np = $&p
  alterparam nn = $&n
  let d = 0
  while d < 6
    let density_number = d + 1
    let density = densities[d]
    if s = 0
      echo "density_$&density_number = $&density"
    end
    let current = density * 1e-6 * 4000
    alterparam itank = $&current
    reset
    tran 5p 120n
    meas tran tzero when v(tx1)=0 fall=1
    let q = current * (tzero - t0) / 4000 * 1e15
    let index = 10 * share_number + density_number
    echo "q_$&index = $&q"
    destroy tran1
    let d = d + 1
  end
  let s = s + 1
end
quit
.endc

.end
