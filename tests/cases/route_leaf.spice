* route_leaf.spice   two-port leaf for the route tests
.subckt route_leaf a y VDD VSS
M1 y a VDD VDD sg13_hv_pmos w=2u l=0.4u
M2 y a VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends route_leaf
