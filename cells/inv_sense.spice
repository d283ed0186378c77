* ============================================================================
* inv_sense.spice   sense inverter of the compensation delay, schematic
* ============================================================================

.subckt inv_sense in out VDD VSS
XMP out in VDD VDD sg13_hv_pmos w=0.5u l=2u ng=1
XMN out in VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
.ends inv_sense
