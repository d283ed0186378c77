* ============================================================================
* lock.spice   lock flip-flop of the phase detector, schematic
* ============================================================================
* A dynamic node: UP low sets it, the own gate high resets it.

.subckt lock nt upb out VDD VSS
XMP out upb VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMN out nt VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends lock
