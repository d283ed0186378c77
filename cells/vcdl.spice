* ============================================================================
* vcdl.spice   current-starved VCDL stage, schematic
* ============================================================================
* Both resistors are drawn as serpentines of rppd segments. nb, the gate of
* the diode MB and the starve mirror MT, is a pin: the half's pump mirrors
* its current from it.

.subckt vcdl ck vctrl xs nb VDD VSS
XRL  VDD nb    VSS     rppd         w=1u  l=250u  b=0
XMB  nb  nb    VSS VSS sg13_hv_nmos w=4u  l=2u    ng=1
XMS  nb  vctrl sd  VSS sg13_hv_nmos w=4u  l=1u    ng=1
XRS  sd  VSS   VSS     rppd         w=1u  l=100u  b=0
XMP  x   ck    VDD VDD sg13_hv_pmos w=2u  l=0.4u  ng=1
XMN  x   ck    s   VSS sg13_hv_nmos w=2u  l=0.45u ng=1
XMT  s   nb    VSS VSS sg13_hv_nmos w=1u  l=2u    ng=1
XC   x   VSS           cap_cmim     w=10u l=10u
XI1P y   x     VDD VDD sg13_hv_pmos w=3u  l=1u    ng=1
XI1N y   x     VSS VSS sg13_hv_nmos w=1u  l=1u    ng=1
XI2P xs  y     VDD VDD sg13_hv_pmos w=2u  l=0.4u  ng=1
XI2N xs  y     VSS VSS sg13_hv_nmos w=1u  l=0.45u ng=1
.ends vcdl
