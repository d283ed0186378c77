* dll_loop: schematic closed loop of the bridge and a trial DLL controller
* ============================================================================
* dll_loop.sp   trial controller: lock from reset on the coupled tank
* ============================================================================
* A first cut of the two DLL halves, drawn here only to try the timing
* scheme before the leaves are drawn. Bias resistors and C_F are ideal.

.param k      = 0.12
.param cycles = 60
.param cf     = 2p
.param rbias  = 300k
.param rpump  = 300k
.include build/bench/params.sp
.include build/netlist/bridge.spice
.csparam period = {1/freq}
.csparam cycles = {cycles}
.csparam vdd    = {vdd}

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------

.subckt inv in out vdd vss wn=1u wp=2u nl=0.45u pl=0.4u
XMP out in vdd vdd sg13_hv_pmos w={wp} l={pl} ng=1
XMN out in vss vss sg13_hv_nmos w={wn} l={nl} ng=1
.ends inv

.subckt nand2 a b out vdd vss
XMPA out a vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
XMPB out b vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
XMNA out a m vss sg13_hv_nmos w=2u l=0.45u ng=1
XMNB m b vss vss sg13_hv_nmos w=2u l=0.45u ng=1
.ends nand2

.subckt nand3 a b c out vdd vss
XMPA out a vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
XMPB out b vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
XMPC out c vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
XMNA out a m1 vss sg13_hv_nmos w=3u l=0.45u ng=1
XMNB m1 b m2 vss sg13_hv_nmos w=3u l=0.45u ng=1
XMNC m2 c vss vss sg13_hv_nmos w=3u l=0.45u ng=1
.ends nand3

.subckt nand4 a b c d out vdd vss wn=4u wp=2u
XMPA out a vdd vdd sg13_hv_pmos w={wp} l=0.4u ng=1
XMPB out b vdd vdd sg13_hv_pmos w={wp} l=0.4u ng=1
XMPC out c vdd vdd sg13_hv_pmos w={wp} l=0.4u ng=1
XMPD out d vdd vdd sg13_hv_pmos w={wp} l=0.4u ng=1
XMNA out a m1 vss sg13_hv_nmos w={wn} l=0.45u ng=1
XMNB m1 b m2 vss sg13_hv_nmos w={wn} l=0.45u ng=1
XMNC m2 c m3 vss sg13_hv_nmos w={wn} l=0.45u ng=1
XMND m3 d vss vss sg13_hv_nmos w={wn} l=0.45u ng=1
.ends nand4

.subckt nor3 a b c out vdd vss
XMPA m1 a vdd vdd sg13_hv_pmos w=6u l=0.4u ng=1
XMPB m2 b m1 vdd sg13_hv_pmos w=6u l=0.4u ng=1
XMPC out c m2 vdd sg13_hv_pmos w=6u l=0.4u ng=1
XMNA out a vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMNB out b vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMNC out c vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends nor3

* ----------------------------------------------------------------------------
* One DLL half: VCDL, duty limiter, buffer, phase detector, pump, C_F
* ----------------------------------------------------------------------------
* ck: own clock. nckd_other: inverted delayed clock of the other half.
* tx_other, nt_other_b: the other leg's drain and inverted gate drive.

.subckt half ck ckd nckd nckd_other tx_other nt_b nt_other_b nt vctrl rstn rstb pbp nbp vdd vdrv vss
* non-overlap delay of the own clock
Xd1 ck nckd vdd vss inv wn=0.5u wp=1u nl=2u pl=2u
Xd2 nckd ckd vdd vss inv wn=0.5u wp=1u nl=2u pl=2u

* VCDL bias: R_bias into an NMOS diode, VCTRL steals from it
Rb vdd nb {rbias}
XMb nb nb vss vss sg13_hv_nmos w=1u l=2u ng=1
XMc nb vctrl vss vss sg13_hv_nmos w=0.5u l=8u ng=1

* one VCDL stage: starved pull-down, then two fast inverters
XMsp x ck vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
XMsn x ck s vss sg13_hv_nmos w=1u l=0.45u ng=1
XMss s nb vss vss sg13_hv_nmos w=1u l=2u ng=1
XMcap vss x vss vss sg13_hv_nmos w=4u l=8u ng=1
Xv1 x vo vdd vss inv
Xv2 vo nvo vdd vss inv

* duty limiter with reset, and the gate buffer on VDRV
Xand ck ckd nvo rstn nt_b vdd vss nand4 wn=8u wp=6u
Xbuf nt_b nt vdrv vss inv wn=100u wp=250u

* phase detector: a = drain of the other leg fell, delayed by one stage.
* UP only while the own gate is low and the other gate's delayed clock has
* not risen, so a late transition after a duty-limited half cannot pump up.
Xcomp tx_other a vdd vss inv wn=0.3u wp=0.6u nl=2u pl=2u
Xup a nckd_other nt_b upb vdd vss nand3
Xq upb qb q vdd vss nand2
Xqb nt_b q qb vdd vss nand2
Xdn nt_other_b a q dn vdd vss nor3

* pump and loop filter, reset discharges C_F
XMus u1 pbp vdd vdd sg13_hv_pmos w=2u l=2u ng=1
XMuw vctrl upb u1 vdd sg13_hv_pmos w=1u l=0.4u ng=1
XMdw vctrl dn d1 vss sg13_hv_nmos w=1u l=0.45u ng=1
XMds d1 nbp vss vss sg13_hv_nmos w=1u l=2u ng=1
XMr vctrl rstb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
CF vctrl vss {cf}
.ends half

* ----------------------------------------------------------------------------
* Controller and bridge on the tank
* ----------------------------------------------------------------------------

VCK  CLK  0 PULSE(0 {vdd} 0 0.2n 0.2n {0.5/freq-0.2n} {1/freq})
VRST RSTN 0 PWL(0 0 {2/freq} 0 {2/freq+1n} {vdd})
VDC  VDDC 0 {vdd}
VDR  VDRV 0 {vdd}
Xckb CLK CLKB VDDC VSS inv
Xrst RSTN RSTB VDDC VSS inv

* shared pump bias
Rp VDDC NBP {rpump}
XMp1 NBP NBP VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XMp2 PBP NBP VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XMp3 PBP PBP VDDC VDDC sg13_hv_pmos w=2u l=2u ng=1

XH1 CLK  CK1D NCK1D NCK2D TX2 NT1B NT2B NT1 VCTRL1 RSTN RSTB PBP NBP VDDC VDRV VSS half
XH2 CLKB CK2D NCK2D NCK1D TX1 NT2B NT1B NT2 VCTRL2 RSTN RSTB PBP NBP VDDC VDRV VSS half

Xbridge TX1 TX2 NT1 NT2 VDDP1 VDDP2 VSS bridge
.include benches/tank.inc

.save v(tx1) v(tx2) v(nt1) v(nt2) v(vctrl1) v(vctrl2) i(vp1) i(vp2) i(vl1) i(vdc) i(vdr)
.tran {0.5/freq/1000} {cycles/freq}

.control
set num_threads=1
run
let t1 = (cycles - 5) * period
let t2 = cycles * period
let pout = (v(tx1) - v(tx2)) * i(vl1)
let pin  = -vdd * (i(vp1) + i(vp2) + i(vdc) + i(vdr))
meas tran eout integ pout from=t1 to=t2
meas tran ein  integ pin  from=t1 to=t2
meas tran idc avg i(vdc) from=t1 to=t2
meas tran von1 find v(tx1) when v(nt1)=vdd/4 rise=last
meas tran von2 find v(tx2) when v(nt2)=vdd/4 rise=last
let efficiency_pct = 100 * eout / ein
let vds_on_pct = 50 * (von1 + von2 + abs(von1 - von2)) / vdd
let controller_ua = -1e6 * idc
print efficiency_pct vds_on_pct controller_ua
foreach cycle 5 10 15 20 30 40 50 60
  meas tran vc1 find v(vctrl1) at=$cycle*period
  meas tran vc2 find v(vctrl2) at=$cycle*period
end
linearize v(tx1) v(tx2) v(nt1) v(nt2) v(vctrl1) v(vctrl2)
wrdata build/study/dll_wave.txt v(tx1) v(tx2) v(nt1) v(nt2) v(vctrl1) v(vctrl2)
.endc

.end
