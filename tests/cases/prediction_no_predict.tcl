# ============================================================================
# prediction_no_predict.tcl   sizing dict without a loop prediction
# ============================================================================

set sizing {
    nmos_fingers  8
    pmos_fingers  10
}
