* leaf_none.spice   leaf schematic without a device
.subckt leaf_none D G S
.ends leaf_none
