* ============================================================================
* nfinger.spice   power NMOS finger pair, schematic
* ============================================================================
* Two gate stripes share one drain. The sources carry butted substrate ties,
* so the bulk is the source net.

.subckt nfinger D G S
XM1 D G S S sg13_hv_nmos w=400u l=0.45u ng=1
XM2 D G S S sg13_hv_nmos w=400u l=0.45u ng=1
.ends nfinger
