Charge pump, non-overlap and compensation delays of the controller
* -----------------------------------------------------------------------------
* logic.sp   pump currents and range, clock and sense delays
* -----------------------------------------------------------------------------

* corner, temperature and supply from the runner
.include corner.sp
.include ctrl_params.sp
.include ctrl.spice
.csparam supply = {vdd}

VDD VDD 0 {vdd}

* pump: biased from a VCDL held at VCTRL = 0 V, as in reset, where its
* current is largest; UP and DN held on, the output forced
VC0 VC0 0 0
XVB 0 XSB VC0 VDD 0 nb vcdl
VUB UPB 0 0
VDN DN 0 {vdd}
VRB RSTB 0 0
VCU CU 0 1
VCD CD 0 1
XPU UPB 0 CU RSTB nb VDD 0 pump
XPD VDD DN CD RSTB nb VDD 0 pump

* clocks: the controller's chain with its NAND3 loads, and the sense
* inverter of cells/inv_sense.spice with the detector's NAND2 and NOR3
* inputs
VCK CK 0 PULSE(0 {vdd} 5n 0.2n 0.2n 73.5n 147.5n)
XCK CK VDD ckb VDD 0 nand2 wn=2u wp=2u
XD1 ckb ckd1 VDD 0 inv wn=1u wp=2u nl={delay_l} pl={delay_l}
XD2 ckd1 ckd2 VDD 0 inv wn=1u wp=2u nl={delay_l} pl={delay_l}
XL1 CK ckd1 VDD nt1b VDD 0 nand3 wn=8u wp=6u
XL2 ckb ckd2 VDD nt2b VDD 0 nand3 wn=8u wp=6u
VTX TX 0 PWL(0 {vdd} 20n {vdd} 21n 0 100n 0 101n {vdd})
XS  TX a VDD 0 inv wn=2u wp=0.5u nl=0.45u pl=2u
XUP a VDD upb2 VDD 0 nand2
XDN VDD a 0 dn2 VDD 0 nor3

.control
set num_threads=1
let mid = supply / 2

* UP current at half the supply, and the output voltage where it has
* fallen 10 % below that towards the supply
dc VCU 0 $&supply 0.05
let iup = abs(i(vcu)) * 1e6
meas dc up_mid find iup when v(cu)=$&mid
let up_edge = 0.9 * up_mid
meas dc up_top when iup=$&up_edge fall=last
echo "pump_up_ua = $&up_mid"
echo "pump_top_v = $&up_top"

* DN current likewise, towards ground
dc VCD 0 $&supply 0.05
let idn = abs(i(vcd)) * 1e6
meas dc dn_mid find idn when v(cd)=$&mid
let dn_edge = 0.9 * dn_mid
meas dc dn_bottom when idn=$&dn_edge rise=1
echo "pump_dn_ua = $&dn_mid"
echo "pump_bottom_v = $&dn_bottom"

* non-overlap delays to the rise of ckd1 and ckd2, the clock's fall to the
* rise of ckb, and the sense delay from TX's fall to the rise of a
tran 0.01n 200n
meas tran ck_rise when v(ck)=$&mid rise=1
meas tran ck_fall when v(ck)=$&mid fall=1
meas tran ckb_rise when v(ckb)=$&mid rise=1
meas tran d1_rise when v(ckd1)=$&mid rise=1
meas tran d2_rise when v(ckd2)=$&mid rise=1
meas tran tx_fall when v(tx)=$&mid fall=1
meas tran a_rise when v(a)=$&mid rise=1
let no1 = (d1_rise - ck_rise) * 1e9
let no2 = (d2_rise - ck_fall) * 1e9
let ckb_delay = (ckb_rise - ck_fall) * 1e9
let sense = (a_rise - tx_fall) * 1e9
echo "nonoverlap1_ns = $&no1"
echo "nonoverlap2_ns = $&no2"
echo "ckb_ns = $&ckb_delay"
echo "sense_ns = $&sense"
quit
.endc

.end
