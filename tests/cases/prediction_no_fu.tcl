# ============================================================================
# prediction_no_fu.tcl   loop prediction without its bandwidth
# ============================================================================

set sizing {
    nmos_fingers  8
    loop_predict  {corner tt vdd 3.3 k 0.12 lock_cycles 22.4}
}
