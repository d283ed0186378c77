* leaf_n100.spice   narrow NMOS leaf for the finger budget test
.subckt leaf_n100 D G S
XM1 D G S S sg13_hv_nmos w=100u l=0.45u ng=1
XM2 D G S S sg13_hv_nmos w=100u l=0.45u ng=1
.ends leaf_n100
