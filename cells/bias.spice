* ============================================================================
* bias.spice   pump bias of the controller, schematic
* ============================================================================
* The resistor is drawn as a serpentine of rppd segments.

.subckt bias nb pb VDD VSS
XRP VDD nb VSS     rppd         w=1u l=230u b=0
XMB nb  nb VSS VSS sg13_hv_nmos w=4u l=2u   ng=1
XMM pb  nb VSS VSS sg13_hv_nmos w=1u l=2u   ng=1
XMP pb  pb VDD VDD sg13_hv_pmos w=2u l=2u   ng=1
.ends bias
