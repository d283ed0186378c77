* start: ccbridge from reset with the tank at rest
* ============================================================================
* start.sp   lock from reset and drain voltage at turn-on
* ============================================================================

Xdut CLK RSTN TX1 TX2 VDDP1 VDDP2 VDRV VDDC VSS VCTRL1 VCTRL2 NT1 NT2 ccbridge
.param cycles  = 60
.param steps   = 200
.param release = 2
.include benches/closed_loop.inc
.csparam release = {release}

* The operating point has the tank at rest and both loop filters
* discharged by the reset.
VRST RSTN 0 PWL(0 0 {release*period} 0 {release*period+1n} {vdd})
.tran {period/steps} {cycles*period}

* At ff_cold the run from reset can stop on a timestep too small at the
* default charge tolerance (doc/budget.md section 5), so ff_cold keeps 1e-15 C.
.control
set num_threads=1
if $temp < 0
  option chgtol=1e-15
end
run
.endc

* The window latch has no reset, and with both gates low the operating
* point finds it balanced at mid-supply. Its resolution at the first clock
* edge stopped some extractions on a timestep too small, so the operating
* point holds it in the state that NT1's first rise sets.
.include benches/latch.inc
.include benches/turn_on.inc
.include benches/lock.inc

.end
