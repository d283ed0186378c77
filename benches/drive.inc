* ============================================================================
* drive.inc   bench NMOS gate drive with a fixed deadtime
* ============================================================================
* Needs period and deadtime. One leg a half period, each after the deadtime.

.param edge = 0.2n
VG1 NT1 0 PULSE(0 {vdd} {deadtime} {edge} {edge} {period/2-deadtime-edge} {period})
VG2 NT2 0 PULSE(0 {vdd} {period/2+deadtime} {edge} {edge} {period/2-deadtime-edge} {period})
