* route_noheader.spice   a leaf file whose subckt has another name
.subckt other a y VDD VSS
.ends other
