* bridge_open: bridge on the coupled tank with bench gate drive and fixed deadtime
* ============================================================================
* bridge_open.sp   open-loop bridge efficiency and shoot-through
* ============================================================================

Xbridge TX1 TX2 NT1 NT2 VDDP1 VDDP2 VSS bridge
.include benches/open_loop.inc

.end
