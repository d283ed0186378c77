# ============================================================================
# prediction_sizing.tcl   sizing dict cut down to its loop prediction
# ============================================================================

set sizing {
    nmos_fingers  8
    loop_predict  {corner tt vdd 3.3 k 0.12 lock_cycles 22.4 fu_khz 574.0}
    pmos_fingers  10
}
