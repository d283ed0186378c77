# ============================================================================
# prediction_garbled.tcl   loop prediction with a lock count in words
# ============================================================================

set sizing {
    nmos_fingers  8
    loop_predict  {corner tt vdd 3.3 k 0.12 lock_cycles twenty fu_khz 574.0}
}
