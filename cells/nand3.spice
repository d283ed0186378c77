* ============================================================================
* nand3.spice   three-input NAND of the duty limiter, schematic
* ============================================================================
* The series NMOS of input a sits next to VSS, that of c next to out.

.subckt nand3 a b c out VDD VSS
XMPA out a VDD VDD sg13_hv_pmos w=6u l=0.4u ng=1
XMPB out b VDD VDD sg13_hv_pmos w=6u l=0.4u ng=1
XMPC out c VDD VDD sg13_hv_pmos w=6u l=0.4u ng=1
XMNA m1 a VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1
XMNB m2 b m1 VSS sg13_hv_nmos w=8u l=0.45u ng=1
XMNC out c m2 VSS sg13_hv_nmos w=8u l=0.45u ng=1
.ends nand3
