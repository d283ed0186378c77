* ============================================================================
* pump.spice   charge pump of one half without C_F, schematic
* ============================================================================
* The pump takes its bias from its own half's VCDL: nb is the gate of the
* VCDL's diode MB (4/2 um), which the VCDL's starve mirror MT (1/2 um)
* copies. The DN source is 2/2 um, so DN sinks twice the VCDL's own
* starving current I_T, and the UP source mirrors twice I_T through MM and
* the PMOS diode MP. The loop gain K_VCDL I_cp / C_F then follows the
* VCDL's slope times its current at lock, which spreads less over the
* corners than a fixed bias (doc/controller.md, section 9). At VCTRL = 0 V,
* in reset, I_T is largest, so the pump slews fastest while the deadtime
* is far too long.

.subckt pump upb dn vctrl rstb nb VDD VSS
XMM  pb    nb   VSS VSS sg13_hv_nmos w=2u l=2u    ng=1
XMP  pb    pb   VDD VDD sg13_hv_pmos w=2u l=2u    ng=1
XMUS u     pb   VDD VDD sg13_hv_pmos w=2u l=2u    ng=1
XMUW vctrl upb  u   VDD sg13_hv_pmos w=1u l=0.4u  ng=1
XMDW vctrl dn   d   VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMDS d     nb   VSS VSS sg13_hv_nmos w=2u l=2u    ng=1
XMR  vctrl rstb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends pump
