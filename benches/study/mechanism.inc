* ============================================================================
* mechanism.inc   deadtime, UP, DN, VCTRL and drain of each half per cycle
* ============================================================================
* Included after the run of a settle deck whose detector nodes are saved.
* Half 1 of cycle c runs from the clock's rise at c T: NT1 falls, then NT2
* rises, and its drain is TX2 at that rise. Half 2 is the same half a
* period later on NT2's fall, NT1's rise and TX1. Gate edges are taken
* through a quarter of the supply, as the turn-on row does. UP and DN are
* the time that the pump's UP (upb low) and DN (dn high) are on within the
* half's period, so a cycle with two pulses prints their sum. VCTRL is
* read at 0.1 T after the half's start, before its VCDL has run out.

.control
let up1 = v(xdut.xctrl_upb1) lt vdd/2
let dn1 = v(xdut.xctrl_dn1) gt vdd/2
let up2 = v(xdut.xctrl_upb2) lt vdd/2
let dn2 = v(xdut.xctrl_dn2) gt vdd/2
echo "mechanism cycle vctrl1_v dead1_ns up1_ns dn1_ns drain1_pct vctrl2_v dead2_ns up2_ns dn2_ns drain2_pct"
let c = 1
while c < cycles - 1
  let s1 = c * period
  let e1 = s1 + period
  let s2 = s1 + period / 2
  let e2 = s2 + period
  let r1 = s1 + period / 4
  let r2 = s2 + period / 4
  let q1 = s1 + period / 10
  let q2 = s2 + period / 10
  meas tran fall1 when v(nt1)=vdd/4 fall=1 td=$&s1
  meas tran rise2 when v(nt2)=vdd/4 rise=1 td=$&r1
  meas tran on1 find v(tx2) when v(nt2)=vdd/4 rise=1 td=$&r1
  meas tran vc1 find v(vctrl1) at=$&q1
  meas tran w_up1 integ up1 from=$&s1 to=$&e1
  meas tran w_dn1 integ dn1 from=$&s1 to=$&e1
  meas tran fall2 when v(nt2)=vdd/4 fall=1 td=$&s2
  meas tran rise1 when v(nt1)=vdd/4 rise=1 td=$&r2
  meas tran on2 find v(tx1) when v(nt1)=vdd/4 rise=1 td=$&r2
  meas tran vc2 find v(vctrl2) at=$&q2
  meas tran w_up2 integ up2 from=$&s2 to=$&e2
  meas tran w_dn2 integ dn2 from=$&s2 to=$&e2
  let d1 = 1e9 * (rise2 - fall1)
  let d2 = 1e9 * (rise1 - fall2)
  let u1 = 1e9 * w_up1
  let n1 = 1e9 * w_dn1
  let u2 = 1e9 * w_up2
  let n2 = 1e9 * w_dn2
  let p1 = 100 * on1 / vdd
  let p2 = 100 * on2 / vdd
  let k = c + 1
  echo "mechanism $&k $&vc1 $&d1 $&u1 $&n1 $&p1 $&vc2 $&d2 $&u2 $&n2 $&p2"
  let c = c + 1
end
.endc
