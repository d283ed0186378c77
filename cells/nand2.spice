* ============================================================================
* nand2.spice   two-input NAND of the controller, schematic
* ============================================================================
* The series NMOS of input a sits next to VSS.

.subckt nand2 a b out VDD VSS
XMPA out a VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMPB out b VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMNA m a VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMNB out b m VSS sg13_hv_nmos w=2u l=0.45u ng=1
.ends nand2
