* ============================================================================
* tank.inc   coupled tank, load and supplies
* ============================================================================
* Needs build/bench/params.sp, vdd, k and the node names of the bridge ports.
* The element ICs are the preset of params.sp and act only under uic.

.param period = {1/freq}
.param rrect  = {rrect_nom*k/knom}

* supplies, one ammeter a leg
VP1  VDDP1 0 {vdd}
VP2  VDDP2 0 {vdd}
VGND VSS   0 0

* primary with its series capacitor, secondary with C_A and R_RECT
VL1 TX1 P1 0
C1  P1  P2  {c1} ic={vc1_0}
R1  P2  P3  {r1}
L1  P3  TX2 {l1} ic={il1_0}
L2  S1  0   {l2} ic={il2_0}
C2  S1  S2  {c2} ic={vc2_0}
R2  S2  S3  {r2}
CA  S3  0   {ca} ic={vca_0}
RL  S3  0   {rrect}
K12 L1 L2 {k}
