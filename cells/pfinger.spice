* ============================================================================
* pfinger.spice   power PMOS finger pair, schematic
* ============================================================================
* Two gate stripes share one drain. The sources carry butted n-well ties, so
* the n-well is the source net.

.subckt pfinger D G S
XM1 D G S S sg13_hv_pmos w=400u l=0.40u ng=1
XM2 D G S S sg13_hv_pmos w=400u l=0.40u ng=1
.ends pfinger
