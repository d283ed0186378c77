* ============================================================================
* buffer.spice   NMOS gate buffer inverter, schematic
* ============================================================================
* The PMOS is drawn as two fingers of 50 um.

.subckt buffer in out VDRV VSS
XMN  out in VSS  VSS  sg13_hv_nmos w=40u l=0.45u ng=1
XMP1 out in VDRV VDRV sg13_hv_pmos w=50u l=0.4u  ng=1
XMP2 out in VDRV VDRV sg13_hv_pmos w=50u l=0.4u  ng=1
.ends buffer
