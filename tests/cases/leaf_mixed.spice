* leaf_mixed.spice   leaf schematic with stripes of two widths
.subckt leaf_mixed D G S
XM1 D G S S sg13_hv_nmos w=400u l=0.45u ng=1
XM2 D G S S sg13_hv_nmos w=300u l=0.45u ng=1
.ends leaf_mixed
