* ============================================================================
* inv_delay.spice   long-channel inverter of the non-overlap delay, schematic
* ============================================================================

.subckt inv_delay in out VDD VSS
XMP out in VDD VDD sg13_hv_pmos w=2u l=2u ng=1
XMN out in VSS VSS sg13_hv_nmos w=1u l=2u ng=1
.ends inv_delay
