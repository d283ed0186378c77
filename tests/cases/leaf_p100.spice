* leaf_p100.spice   narrow PMOS leaf for the finger budget test
.subckt leaf_p100 D G S
XM1 D G S S sg13_hv_pmos w=100u l=0.40u ng=1
XM2 D G S S sg13_hv_pmos w=100u l=0.40u ng=1
.ends leaf_p100
