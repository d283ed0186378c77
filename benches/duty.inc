* ============================================================================
* duty.inc   NMOS gate duty over one period, the larger of the two gates
* ============================================================================
* The including deck sets period, cycles and vdd as vectors and saves
* v(nt1) and v(nt2). Each gate's rise is taken in the cycle before the
* last, and its fall after that rise, so a fall past the cycle's end counts.

.control
set num_threads=1
run
let start = (cycles - 2) * period
meas tran rise1 when v(nt1)=vdd/2 rise=1 td=$&start
meas tran fall1 when v(nt1)=vdd/2 fall=1 td=$&rise1
meas tran rise2 when v(nt2)=vdd/2 rise=1 td=$&start
meas tran fall2 when v(nt2)=vdd/2 fall=1 td=$&rise2
let duty1 = (fall1 - rise1) / period
let duty2 = (fall2 - rise2) / period
let duty = (duty1 + duty2 + abs(duty1 - duty2)) / 2
print duty
.endc
