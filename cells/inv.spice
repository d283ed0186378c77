* ============================================================================
* inv.spice   inverter of the controller, schematic
* ============================================================================

.subckt inv in out VDD VSS
XMP out in VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMN out in VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends inv
