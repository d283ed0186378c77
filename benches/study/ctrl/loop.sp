* loop: extracted bridge and the scheme's controller from reset, tank at rest
* ============================================================================
* loop.sp   lock from reset of the DLL scheme on the coupled tank
* ============================================================================
* Run by benches/study/ctrl/sweep.tcl with a corner header. The bridge is
* the extraction of signoff extract (build/extracted/bridge.spice).

.param cycles = 60
.include build/bench/params.sp
.include build/extracted/bridge.spice
.include benches/study/ctrl/ctrl_params.sp
.include benches/study/ctrl/ctrl.spice
.include benches/tank.inc
.csparam period = {period}
.csparam cycles = {cycles}
.csparam vdd    = {vdd}

* bench clock, reset for two cycles, controller and gate-drive supplies
VCK  CLK  0 PULSE(0 {vdd} 0 0.2n 0.2n {period/2-0.2n} {period})
VRST RSTN 0 PWL(0 0 {2*period} 0 {2*period+1n} {vdd})
VDC  VDDC 0 {vdd}
VDR  VDRV 0 {vdd}

Xctrl CLK RSTN NT1 NT2 VCTRL1 VCTRL2 TX1 TX2 VDDC VDRV VSS ctrl
Xbridge TX1 TX2 NT1 NT2 VDDP1 VDDP2 VSS bridge

.save v(tx1) v(tx2) v(nt1) v(nt2) v(vctrl1) v(vctrl2) i(vp1) i(vp2) i(vl1) i(vdc) i(vdr)
* Without it the operating point from rest failed at three points on a
* singular matrix at a source piece of MP1, and one run stopped on a
* timestep too small at ff_cold. 1 Tohm from every node to ground ran them
* all, and left the figures of the points that ran without it unchanged.
.options rshunt=1e12
.tran {period/1000} {cycles*period}

.control
set num_threads=1
run
let t1 = (cycles - 5) * period
let t2 = cycles * period

* efficiency and controller current over the last five cycles
let pout = (v(tx1) - v(tx2)) * i(vl1)
let pin  = -vdd * (i(vp1) + i(vp2) + i(vdc) + i(vdr))
meas tran eout integ pout from=t1 to=t2
meas tran ein  integ pin  from=t1 to=t2
meas tran idc  avg i(vdc) from=t1 to=t2
let efficiency_pct = 100 * eout / ein
let controller_ua  = -1e6 * idc

* drain at each NMOS turn-on, the larger of the two legs in each cycle
let drain = vector(cycles) * 0 - 1000
meas tran last1 when v(nt1)=vdd/4 rise=last
meas tran last2 when v(nt2)=vdd/4 rise=last
let n = 1
let more = 1
while more
  meas tran at1 when v(nt1)=vdd/4 rise=$&n
  meas tran on1 find v(tx1) when v(nt1)=vdd/4 rise=$&n
  let c = floor(at1 / period)
  let drain[c] = max(drain[c], 100 * on1 / vdd)
  let n = n + 1
  let more = (at1 lt last1) & (n le cycles + 2)
end
let n = 1
let more = 1
while more
  meas tran at2 when v(nt2)=vdd/4 rise=$&n
  meas tran on2 find v(tx2) when v(nt2)=vdd/4 rise=$&n
  let c = floor(at2 / period)
  let drain[c] = max(drain[c], 100 * on2 / vdd)
  let n = n + 1
  let more = (at2 lt last2) & (n le cycles + 2)
end

* first cycle after reset from which every turn-on stays at 10 % or less
let lock = -1
let c = cycles - 1
while c >= 2
  if drain[c] > 10
    break
  end
  if drain[c] > -1000
    let lock = c - 2
  end
  let c = c - 1
end
let vds_on_pct = -1000
let c = cycles - 5
while c < cycles
  let vds_on_pct = max(vds_on_pct, drain[c])
  let c = c + 1
end
print efficiency_pct controller_ua vds_on_pct
if lock >= 0
  if lock + 2 <= cycles - 10
    let lock_cycles = lock
    print lock_cycles
  end
end
let c = 0
while c < cycles
  let dr = drain[c]
  echo "cycle $&c drain_pct $&dr"
  let c = c + 1
end
foreach cycle 5 10 15 20 30 40 50 60
  let tm = $cycle * period - 1n
  meas tran vc1_$cycle find v(vctrl1) at=$&tm
  meas tran vc2_$cycle find v(vctrl2) at=$&tm
end
.endc

.end
