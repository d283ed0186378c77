* ============================================================================
* nor2.spice   two-input NOR of the window latch, schematic
* ============================================================================
* The series PMOS of input a sits next to VDD.

.subckt nor2 a b out VDD VSS
XMPA m a VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
XMPB out b m VDD sg13_hv_pmos w=4u l=0.4u ng=1
XMNA out a VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMNB out b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends nor2
