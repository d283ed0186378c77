* ============================================================================
* nor3.spice   three-input NOR of the DN gate, schematic
* ============================================================================
* The series PMOS of input a sits next to VDD, that of c next to out.

.subckt nor3 a b c out VDD VSS
XMPA m1 a VDD VDD sg13_hv_pmos w=6u l=0.4u ng=1
XMPB m2 b m1 VDD sg13_hv_pmos w=6u l=0.4u ng=1
XMPC out c m2 VDD sg13_hv_pmos w=6u l=0.4u ng=1
XMNA out a VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMNB out b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMNC out c VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends nor3
