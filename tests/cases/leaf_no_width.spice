* leaf_no_width.spice   leaf schematic whose device has no width
.subckt leaf_no_width D G S
XM1 D G S S sg13_hv_nmos l=0.45u ng=1
.ends leaf_no_width
