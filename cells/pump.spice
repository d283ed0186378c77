* ============================================================================
* pump.spice   charge pump of one half without C_F, schematic
* ============================================================================

.subckt pump upb dn vctrl rstb pb nb VDD VSS
XMUS u     pb   VDD VDD sg13_hv_pmos w=2u l=2u    ng=1
XMUW vctrl upb  u   VDD sg13_hv_pmos w=1u l=0.4u  ng=1
XMDW vctrl dn   d   VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMDS d     nb   VSS VSS sg13_hv_nmos w=1u l=2u    ng=1
XMR  vctrl rstb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends pump
