* ============================================================================
* cf_unit.spice   one loop-filter MIM unit, schematic
* ============================================================================

.subckt cf_unit PLUS MINUS
XC PLUS MINUS cap_cmim w=12u l=12u
.ends cf_unit
