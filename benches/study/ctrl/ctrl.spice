* ============================================================================
* ctrl.spice   DLL deadtime controller of the scheme study, schematic
* ============================================================================

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------

.subckt inv in out vdd vss wn=1u wp=2u nl=0.45u pl=0.4u
XMP out in vdd vdd sg13_hv_pmos w={wp} l={pl} ng=1
XMN out in vss vss sg13_hv_nmos w={wn} l={nl} ng=1
.ends inv

.subckt nand2 a b out vdd vss wn=2u wp=2u
XMPA out a vdd vdd sg13_hv_pmos w={wp} l=0.4u ng=1
XMPB out b vdd vdd sg13_hv_pmos w={wp} l=0.4u ng=1
XMNA out a m vss sg13_hv_nmos w={wn} l=0.45u ng=1
XMNB m b vss vss sg13_hv_nmos w={wn} l=0.45u ng=1
.ends nand2

.subckt nand3 a b c out vdd vss wn=3u wp=2u
XMPA out a vdd vdd sg13_hv_pmos w={wp} l=0.4u ng=1
XMPB out b vdd vdd sg13_hv_pmos w={wp} l=0.4u ng=1
XMPC out c vdd vdd sg13_hv_pmos w={wp} l=0.4u ng=1
XMNA out a m1 vss sg13_hv_nmos w={wn} l=0.45u ng=1
XMNB m1 b m2 vss sg13_hv_nmos w={wn} l=0.45u ng=1
XMNC m2 c vss vss sg13_hv_nmos w={wn} l=0.45u ng=1
.ends nand3

.subckt nor2 a b out vdd vss wn=1u wp=4u
XMPA m a vdd vdd sg13_hv_pmos w={wp} l=0.4u ng=1
XMPB out b m vdd sg13_hv_pmos w={wp} l=0.4u ng=1
XMNA out a vss vss sg13_hv_nmos w={wn} l=0.45u ng=1
XMNB out b vss vss sg13_hv_nmos w={wn} l=0.45u ng=1
.ends nor2

.subckt nor3 a b c out vdd vss wn=1u wp=6u
XMPA m1 a vdd vdd sg13_hv_pmos w={wp} l=0.4u ng=1
XMPB m2 b m1 vdd sg13_hv_pmos w={wp} l=0.4u ng=1
XMPC out c m2 vdd sg13_hv_pmos w={wp} l=0.4u ng=1
XMNA out a vss vss sg13_hv_nmos w={wn} l=0.45u ng=1
XMNB out b vss vss sg13_hv_nmos w={wn} l=0.45u ng=1
XMNC out c vss vss sg13_hv_nmos w={wn} l=0.45u ng=1
.ends nor3

* ----------------------------------------------------------------------------
* VCDL: one current-starved stage on the rising edge of its clock
* ----------------------------------------------------------------------------
* The rppd bias feeds a diode that the stage mirrors. VCTRL steals from the
* diode, so the stage current falls and the delay grows as VCTRL rises. ck
* high discharges X through the starved mirror, ck low precharges it at once.
* nb, the diode's gate, is a pin: the half's pump mirrors it.

.subckt vcdl ck xs vctrl vdd vss nb
XR  vdd nb vss rppd w=1u l={vcdl_rl} b=0
XMB nb nb vss vss sg13_hv_nmos w={vcdl_wb} l={vcdl_lb} ng=1
XMS nb vctrl sd vss sg13_hv_nmos w={vcdl_ws} l={vcdl_ls} ng=1
XRS sd vss vss rppd w=1u l={vcdl_rsl} b=0
XMP x ck vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
XMN x ck s vss sg13_hv_nmos w=2u l=0.45u ng=1
XMT s nb vss vss sg13_hv_nmos w={vcdl_wt} l={vcdl_lb} ng=1
XC  x vss cap_cmim w={vcdl_cw} l={vcdl_cw}
XI1 x y vdd vss inv wn=1u wp=3u nl=1u pl=1u
XI2 y xs vdd vss inv
.ends vcdl

* ----------------------------------------------------------------------------
* Charge pump of one half
* ----------------------------------------------------------------------------
* Biased from its own half's VCDL: the DN source of width pump_wn and the
* mirror MM of width pump_wm copy the VCDL's diode from nb, as its starve
* mirror of vcdl_wt does, and the UP source copies MM through the PMOS
* diode MP.

.subckt pump upb dn vctrl rstb nb vdd vss
XMM  pb nb vss vss sg13_hv_nmos w={pump_wm} l=2u ng=1
XMP  pb pb vdd vdd sg13_hv_pmos w={pump_wp} l=2u ng=1
XMUS u pb vdd vdd sg13_hv_pmos w={pump_wp} l=2u ng=1
XMUW vctrl upb u vdd sg13_hv_pmos w=1u l=0.4u ng=1
XMDW vctrl dn d vss sg13_hv_nmos w=1u l=0.45u ng=1
XMDS d nb vss vss sg13_hv_nmos w={pump_wn} l=2u ng=1
XMR  vctrl rstb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XCF  vctrl vss cap_cmim w={cf_w} l={cf_w}
.ends pump

* ----------------------------------------------------------------------------
* One half: duty limiter, gate buffer, VCDL, phase detector, pump
* ----------------------------------------------------------------------------
* ck, ckd: own clock and its non-overlap delay; txo: the other drain; nto:
* the other gate; w: window, high from the own gate's rise to the other
* gate's rise.

.subckt half ck ckd txo nto w nt vctrl rstb vdd vdrv vss
* duty limiter and gate buffer
XAND ck ckd xs ntb vdd vss nand3 wn=8u wp=6u
XBUF ntb nt vdrv vss inv wn={buf_wn} wp={buf_wp}

* VCDL
XV ck xs vctrl vdd vss nb vcdl

* phase detector: a rises t_cp after the other drain falls. UP ends as the
* window closes at the other gate's rise, and DN starts at that same rise.
XS  txo a vdd vss inv wn=2u wp={sense_wp} nl=0.45u pl={sense_pl}
XO  nto ntob vdd vss inv
XUP a w upb vdd vss nand2
* lock flip-flop: set by UP, reset while the own gate is on. The node is
* dynamic: it holds its state for less than a period, between a set in the
* deadtime and the reset at the own gate's next rise.
XMLS l upb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
XMLR l nt vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XDN ntob a l dn vdd vss nor3

* pump and loop filter
XP upb dn vctrl rstb nb vdd vss pump
.ends half

* ----------------------------------------------------------------------------
* Controller
* ----------------------------------------------------------------------------

.subckt ctrl CLK RSTN NT1 NT2 VCTRL1 VCTRL2 TX1 TX2 VDDC VDRV VSS
* clocks: ckb = NOT(CLK AND RSTN), ckd1 its inverse late, ckd2 ckb late
XCK  CLK RSTN ckb VDDC VSS nand2 wn=2u wp=2u
XD1  ckb ckd1 VDDC VSS inv wn=1u wp=2u nl={delay_l} pl={delay_l}
XD2  ckd1 ckd2 VDDC VSS inv wn=1u wp=2u nl={delay_l} pl={delay_l}
XRST RSTN rstb VDDC VSS inv

* window latch: w1 high from NT1's rise to NT2's rise, w2 its inverse
XW1 NT1 w1 w2 VDDC VSS nor2
XW2 NT2 w2 w1 VDDC VSS nor2

XH1 CLK ckd1 TX2 NT2 w1 NT1 VCTRL1 rstb VDDC VDRV VSS half
XH2 ckb ckd2 TX1 NT1 w2 NT2 VCTRL2 rstb VDDC VDRV VSS half
.ends ctrl
