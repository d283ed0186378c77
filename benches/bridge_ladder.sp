* bridge_ladder: bridge with RC-ladder gates, bench gate drive and fixed deadtime
* ============================================================================
* bridge_ladder.sp   open loop with the gate poly resistance drawn out
* ============================================================================

.include build/netlist/bridge_ladder.spice
Xbridge TX1 TX2 NT1 NT2 VDDP1 VDDP2 VSS bridge_ladder
.include benches/open_loop.inc

.end
