* ============================================================================
* ctrl.spice   DLL deadtime controller of leaf instances, schematic
* ============================================================================
* The tiler places the leaves in this order, half 1, shared, half 2 and the
* two gate buffers side by side on their own supply, and swadt adds the
* cf_unit instances of each loop filter at the sized count.
* Nets: ckb, ckd1 and ckd2 the clock and its non-overlap delays; w1, w2 the
* window latch; per half nb the VCDL's bias, which its pump mirrors, xs the
* VCDL output, ntb the gate before its buffer, a the sensed other drain,
* ntob the other gate inverted, upb UP, l the lock node, dn DN.

.subckt ctrl CLK RSTN NT1 NT2 VCTRL1 VCTRL2 TX1 TX2 VDDC VDRV VSS
* half 1
XA1  CLK ckd1 xs1 ntb1 VDDC VSS nand3
XV1  CLK VCTRL1 xs1 nb1 VDDC VSS vcdl
XS1  TX2 a1 VDDC VSS inv_sense
XO1  NT2 ntob1 VDDC VSS inv
XU1  a1 w1 upb1 VDDC VSS nand2
XL1  NT1 upb1 l1 VDDC VSS lock
XN1  ntob1 a1 l1 dn1 VDDC VSS nor3
XP1  upb1 dn1 VCTRL1 rstb nb1 VDDC VSS pump

* shared
XCK  CLK RSTN ckb VDDC VSS nand2
XD1  ckb ckd1 VDDC VSS inv_delay
XD2  ckd1 ckd2 VDDC VSS inv_delay
XRST RSTN rstb VDDC VSS inv
XW1  NT1 w1 w2 VDDC VSS nor2
XW2  NT2 w2 w1 VDDC VSS nor2

* half 2
XP2  upb2 dn2 VCTRL2 rstb nb2 VDDC VSS pump
XN2  ntob2 a2 l2 dn2 VDDC VSS nor3
XL2  NT2 upb2 l2 VDDC VSS lock
XU2  a2 w2 upb2 VDDC VSS nand2
XO2  NT1 ntob2 VDDC VSS inv
XS2  TX1 a2 VDDC VSS inv_sense
XV2  ckb VCTRL2 xs2 nb2 VDDC VSS vcdl
XA2  ckb ckd2 xs2 ntb2 VDDC VSS nand3

* gate buffers
XF1  ntb1 NT1 VDRV VSS buffer
XF2  ntb2 NT2 VDRV VSS buffer
.ends ctrl
