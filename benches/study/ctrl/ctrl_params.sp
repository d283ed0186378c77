* ============================================================================
* ctrl_params.sp   sizes of the scheme study's controller
* ============================================================================

* VCDL
.param vcdl_rl  = 250u
.param vcdl_wb  = 4u
.param vcdl_lb  = 2u
.param vcdl_ws  = 4u
.param vcdl_ls  = 1u
.param vcdl_rsl = 100u
.param vcdl_wt  = 1u
.param vcdl_cw  = 10u

* pump and loop filter
.param pump_wm  = 2u
.param pump_wn  = 2u
.param pump_wp  = 2u
.param cf_w     = 36.5u

* phase detector, clocks and gate buffer
.param sense_wp = 0.5u
.param sense_pl = 4u
.param delay_l  = 2u
.param buf_wn   = 40u
.param buf_wp   = 100u
