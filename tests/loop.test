# ============================================================================
# loop.test   loop filter, VCDL stage count and lock voltage
# ============================================================================

package require tcltest 2.5
namespace import -force tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root swadt swadt.tcl]

proc case {name} {
    file join $::cases $name
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value, expected $expected within [expr {100 * $tolerance}]%"
}

# ----------------------------------------------------------------------------
# Hand case
# ----------------------------------------------------------------------------
# At 6.25 MHz half a period is 80 ns. logic_hand.tab gives t_no2 = 2 ns,
# t_no1 = 1.5 ns, t_ckb = 0.5 ns and t_cp = 3 ns everywhere, so half 1 must
# delay by 79 ns - t_swing and half 2 by 78 ns - t_swing. With t_swing of
# 14, 16 and 18 ns at k 0.05, 0.12 and 0.3 the lock delays are 65, 63 and
# 61 ns (half 1) and 64, 62 and 60 ns (half 2). The hand stage gives
# a + 8 ns/V VCTRL, and the pump range 0.3 V to 2.3 V less 0.25 V leaves
# 0.55 V to 2.05 V, where one stage spans a + 4.4 ns to a + 16.4 ns.

set spec {frequency 6.25e6 vdd_min 2.5 vdd_max 3.3 k_nom 0.12 fu_ratio 15}
set presets {}
foreach corner {tt ss_hot ff_cold} {
    foreach vdd {2.5 3.3} {
        foreach k {0.05 0.12 0.3} swing {14e-9 16e-9 18e-9} {
            lappend presets [dict create corner $corner vdd $vdd k $k t_swing $swing \
                t_late [expr {$swing + 6e-9}]]
        }
    }
}
set logic    [swadt::loop::read_logic [case logic_hand.tab]]
set pump     [swadt::loop::read_pump [case pump_hand.tab]]
set gpd      [swadt::loop::read_gpd [case gpd_hand.tab]]
set ss_slow  [swadt::loop::read_vcdl [case vcdl_ss_slow.tab]]
set ff_slow  [swadt::loop::read_vcdl [case vcdl_ff_slow.tab]]
set points   [swadt::loop::lock_delays $spec $presets $logic]

# A copy of a VCDL table with one corner and supply's delays moved.
proc shifted {vcdl corner vdd offset} {
    set curve {}
    foreach {vctrl delay} [dict get $vcdl rows $corner $vdd curve] {
        lappend curve $vctrl [expr {$delay + $offset}]
    }
    dict set vcdl rows $corner $vdd curve $curve
    return $vcdl
}

proc brief {point} {
    list [dict get $point half] [dict get $point corner] [dict get $point vdd] [dict get $point k]
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

test loop-1.1 {the hand tables read whole, in A, V and s} -body {
    set stage [dict get $ss_slow rows ff_cold 3.3]
    list [format %.3g [dict get $logic rows tt 3.3 i_up]] [format %.3g [dict get $logic rows tt 3.3 t_cp]] \
        [dict get $stage past] [llength [dict get $stage curve]] \
        [format "%.2f %.3g" {*}[lrange [dict get $stage curve] end-1 end]]
} -result {1.04e-05 3e-09 3.0 12 {2.50 2.6e-08}}

test loop-1.2 {the committed tables read whole} -body {
    set vcdl  [swadt::loop::read_vcdl [file join $root char vcdl.tab]]
    set table [swadt::loop::read_logic [file join $root char logic.tab]]
    list [dict size [dict get $vcdl rows]] [dict size [dict get $table rows]]
} -result {3 3}

test loop-1.3 {missing VCDL table} -body {
    swadt::loop::read_vcdl [case vcdl_nonexistent.tab]
} -returnCodes error -match glob -result "[case vcdl_nonexistent.tab]: cannot open VCDL table: *"

test loop-1.4 {missing logic table} -body {
    swadt::loop::read_logic [case logic_nonexistent.tab]
} -returnCodes error -match glob -result "[case logic_nonexistent.tab]: cannot open logic table: *"

test loop-1.5 {garbled VCDL delay} -body {
    swadt::loop::read_vcdl [case vcdl_garbled.tab]
} -returnCodes error -result "[case vcdl_garbled.tab]:29: delay_ns: neither a positive number nor past (2l.000)"

test loop-1.6 {garbled pump current} -body {
    swadt::loop::read_logic [case logic_garbled.tab]
} -returnCodes error -result "[case logic_garbled.tab]:8: dn_ua: not a positive number (9.6O0)"

test loop-1.7 {VCDL curve without its past row} -body {
    swadt::loop::read_vcdl [case vcdl_no_past.tab]
} -returnCodes error -result "[case vcdl_no_past.tab]: ff_cold 2.5 V: no past row, the curve does not reach half a period"

test loop-1.8 {VCDL delay that falls as VCTRL rises} -body {
    swadt::loop::read_vcdl [case vcdl_falling.tab]
} -returnCodes error -result "[case vcdl_falling.tab]:9: tt 2.5 V: the delay falls as VCTRL rises"

test loop-1.9 {logic table without a row} -body {
    swadt::loop::read_logic [case logic_missing_row.tab]
} -returnCodes error -result "[case logic_missing_row.tab]: missing row ff_cold 3.3"

test loop-1.10 {the size command refuses a garbled VCDL table and writes nothing} -setup {
    set out [makeDirectory loop_refused]
} -body {
    set leaves [dict create \
        pmos [swadt::leaves::read [file join $root cells pfinger.spice]] \
        nmos [swadt::leaves::read [file join $root cells nfinger.spice]]]
    set code [catch {swadt::size [case spec_ref.spec] [case tab_hand.tab] [case qtrans_hand.tab] \
        [list [case vcdl_garbled.tab] [file join $root char logic.tab] [case pump_hand.tab] \
        [case gpd_hand.tab]] $leaves $out} message]
    list $code [string match "*delay_ns: neither a positive number nor past*" $message] \
        [glob -nocomplain -directory $out -type f */*/*]
} -cleanup {
    removeDirectory loop_refused
} -result {1 1 {}}

# ----------------------------------------------------------------------------
# Lock delays
# ----------------------------------------------------------------------------

test loop-2.1 {lock delays of both halves against the hand figures} -body {
    set result {}
    foreach point $points {
        if {[dict get $point corner] eq "tt" && [dict get $point vdd] == 3.3} {
            lappend result [format %.3f [expr {[dict get $point delay] * 1e9}]]
        }
    }
    set result
} -result {65.000 64.000 63.000 62.000 61.000 60.000}

# ----------------------------------------------------------------------------
# VCDL stage count
# ----------------------------------------------------------------------------
# Three stages span 3 (a + 4.4) ns to 3 (a + 16.4) ns. At the slowest
# a = 14 ns that is 55.2 ns at the bottom, below the least lock delay of
# 60 ns, and at the fastest a = 6 ns it is 67.2 ns at the top, above the
# greatest of 65 ns. Two stages reach only 2 (6 + 16.4) = 44.8 ns at the
# fastest, 20.2 ns short of the 65 ns of half 1 at k 0.05.

foreach {name table fastest} [list ss_slow $ss_slow ff_cold ff_slow $ff_slow ss_hot] {
    test loop-3.1-$name "three stages cover every point, $fastest fastest" -body {
        lassign [swadt::loop::stage_count $table $logic $points] count fewer
        set covered 1
        foreach point $points {
            if {[swadt::loop::shortfall $table $logic $point $count] > 0} {
                set covered 0
            }
        }
        list $count $covered
    } -result {3 1}

    test loop-3.2-$name "two stages fall short most at $fastest 3.3 V" -body {
        lassign [swadt::loop::stage_count $table $logic $points] count fewer
        set greatest 0.0
        foreach point $points {
            set greatest [expr {max($greatest, [swadt::loop::shortfall $table $logic $point 2])}]
        }
        list [dict get $fewer stages] [brief $fewer] [near [dict get $fewer shortfall] 20.2e-9 1e-9] \
            [near $greatest [dict get $fewer shortfall] 1e-12]
    } -result [list 2 [list 1 $fastest 3.3 0.05] ok ok]

    test loop-3.3-$name "the worst point does not follow the order of the points" -body {
        list [brief [lindex [swadt::loop::worst $table $logic $points 2] 0]] \
            [brief [lindex [swadt::loop::worst $table $logic [lreverse $points] 2] 0]]
    } -result [list [list 1 $fastest 3.3 0.05] [list 1 $fastest 3.3 0.05]]
}

# With a = 15.5 ns at ss_hot 2.5 V three stages start at 59.7 ns and still
# cover the 60 ns of half 2 at k 0.3. With 15.7 ns they start at 60.3 ns,
# more stages only start later, and two fall short at ff_cold.

test loop-3.4 {a slowest stage just inside the least lock delay} -body {
    lindex [swadt::loop::stage_count [shifted $ss_slow ss_hot 2.5 1.5e-9] $logic $points] 0
} -result 3

test loop-3.5 {a slowest stage just past the least lock delay} -body {
    swadt::loop::stage_count [shifted $ss_slow ss_hot 2.5 1.7e-9] $logic $points
} -returnCodes error -result {no VCDL stage count up to 8 covers the lock delay at every point: the closest, 3, falls short by 0.30 ns at half 2, ss_hot 2.5 V, k 0.3}

test loop-3.6 {no stage falls short by the whole lock delay} -body {
    set point [lindex $points 0]
    expr {[swadt::loop::shortfall $ss_slow $logic $point 0] == [dict get $point delay]}
} -result 1

# ----------------------------------------------------------------------------
# Lock voltage and its margin
# ----------------------------------------------------------------------------
# One stage at tt 3.3 V gives 10 ns + 8 ns/V VCTRL against a pump range of
# 0.3 V to 2.3 V, so a lock delay of 26.48 ns locks at 2.06 V, 0.24 V below
# the top, and 26.32 ns at 2.04 V, 0.26 V below it. At the bottom 14.32 ns
# gives 0.54 V and 14.48 ns gives 0.56 V.

proc lock {delay} {
    set point [dict create half 1 corner tt vdd 3.3 k 0.12 delay $delay]
    lindex [swadt::loop::locks $::ss_slow $::logic [list $point] 1] 0
}

test loop-4.1 {lock 0.26 V below the top passes} -body {
    set lock [lock 26.32e-9]
    list [format %.3f [dict get $lock vctrl]] [format %.3f [dict get $lock margin_high]]
} -result {2.040 0.260}

test loop-4.2 {lock 0.24 V below the top fails at its point} -body {
    lock 26.48e-9
} -returnCodes error -result {half 1, tt 3.3 V, k 0.12: lock voltage 2.060 V lies 0.240 V from the pump's top of 2.300 V, closer than the 0.25 V margin}

test loop-4.3 {lock 0.26 V above the bottom passes} -body {
    set lock [lock 14.48e-9]
    list [format %.3f [dict get $lock vctrl]] [format %.3f [dict get $lock margin_low]]
} -result {0.560 0.260}

test loop-4.4 {lock 0.24 V above the bottom fails at its point} -body {
    lock 14.32e-9
} -returnCodes error -result {half 1, tt 3.3 V, k 0.12: lock voltage 0.540 V lies 0.240 V from the pump's bottom of 0.300 V, closer than the 0.25 V margin}

test loop-4.5 {lock above the pump's top fails} -body {
    lock 28.8e-9
} -returnCodes error -result {half 1, tt 3.3 V, k 0.12: lock voltage 2.350 V lies outside the pump range 0.300..2.300 V}

test loop-4.6 {lock delay beyond the characterised curve fails} -body {
    lock 31e-9
} -returnCodes error -result {half 1, tt 3.3 V, k 0.12: no lock voltage for 1 stage(s): delay 31.00 ns lies outside the characterised 10.00..30.00 ns}

# ----------------------------------------------------------------------------
# Loop filter and bandwidth
# ----------------------------------------------------------------------------
# g = 0.314 at 6.78 MHz: 0.314 x 6.78 MHz / (2 pi) = 339 kHz single-pole,
# -ln(0.686) x 6.78 MHz / (2 pi) = 407 kHz discrete.

test loop-5.1 {f_u of g = 0.314 at 6.78 MHz, both ways} -body {
    lassign [swadt::loop::bandwidth 0.314 6.78e6] single discrete
    list [near $single 339e3 0.01] [near $discrete 407e3 0.01]
} -result {ok ok}

# K_VCDL 100 ns/V and I_cp 10 uA for fu_ratio 15 (g = 2 pi / 15 = 0.4189):
# C_F = 1e-7 x 1e-5 / 0.4189 = 2.387 pF, 11.05 squares of 216 fF, so 11
# squares of 2.376 pF and g = 1 pF / 2.376 pF = 0.4209.

test loop-5.2 {C_F rounded down to whole squares} -body {
    set filter [swadt::loop::filter 100e-9 10e-6 15 6.78e6]
    list [near [dict get $filter cf_exact] 2.3873e-12 1e-4] [dict get $filter units] \
        [near [dict get $filter cf] 2.376e-12 1e-9] [near [dict get $filter g] 0.42088 1e-4]
} -result {ok 11 ok ok}

# 80 ns/V and 9 uA for fu_ratio 20 (g = 0.3142): 7.2e-13 / 0.3142 =
# 2.292 pF, 10.61 squares, so 11 and g = 7.2e-13 / 2.376e-12 = 0.3030.

test loop-5.3 {C_F rounded up to whole squares} -body {
    set filter [swadt::loop::filter 80e-9 9e-6 20 6.78e6]
    list [near [dict get $filter cf_exact] 2.2918e-12 1e-4] [dict get $filter units] \
        [near [dict get $filter g] 0.30303 1e-4]
} -result {ok 11 ok}

test loop-5.4 {C_F is at least one square} -body {
    set filter [swadt::loop::filter 1e-9 10e-6 15 6.78e6]
    list [dict get $filter units] [near [dict get $filter g] [expr {1e-14 / 216e-15}] 1e-9]
} -result {1 ok}

# fu_ratio 8 wants g = 0.785. K_VCDL I_cp = 2.46e-13 C/V asks for 1.45
# squares, one is drawn and g becomes 1.139, which the discrete loop cannot
# have.

test loop-5.5 {a rounded C_F that leaves g above 1 is refused} -body {
    swadt::loop::filter 24.6e-9 10e-6 8 6.78e6
} -returnCodes error -result {C_F of 1 cap_cmim square(s), 0.216 pF: loop gain g = 1.139 per period lies outside 0..1}

# The whole loop of the hand case: three stages, so K_VCDL = 24 ns/V at the
# tt 3.3 V lock of half 1 at k 0.12, (63 / 3 - 10) / 8 = 1.375 V. I_up is
# 10.4 uA and G_PD 1. C_F = 2.496e-13 / 0.4189 = 0.596 pF, 2.76 squares, so
# 3 of 0.648 pF, g = 0.3852 at every lock point, which the band keeps;
# f_u = 0.3852 x 6.25 MHz / (2 pi) = 383.2 kHz and -ln(0.6148) x 6.25 MHz /
# (2 pi) = 483.9 kHz.

test loop-5.6 {the whole loop of the hand case} -body {
    set loop [swadt::loop::run $spec $presets $ss_slow $logic $pump $gpd]
    list [dict get $loop vcdl_stages] [near [dict get $loop loop_lock_v] 1.375 1e-9] \
        [near [dict get $loop loop_k_vcdl] 24e-9 1e-9] [near [dict get $loop loop_i_cp] 10.4e-6 1e-9] \
        [dict get $loop loop_cf_units] [near [dict get $loop loop_g] 0.38519 1e-4] \
        [near [dict get $loop loop_g_low] 0.38519 1e-4] [near [dict get $loop loop_g_high] 0.38519 1e-4] \
        [near [dict get $loop loop_fu] 383.2e3 1e-3] [near [dict get $loop loop_fu_discrete] 483.9e3 1e-3] \
        [llength [dict get $loop lock_points]] [llength [dict get $loop loop_blocks]]
} -result {3 ok ok ok 3 ok ok ok ok ok 36 6}

# A detector gain of 2 at every corner halves nothing but C_F's share:
# the exact C_F doubles to 1.192 pF, 5.52 squares, so 6, and g = 0.3852.
test loop-5.7 {a doubled detector gain doubles C_F} -body {
    set doubled [dict create path hand rows {}]
    foreach corner {tt ss_hot ff_cold} {
        foreach vdd {2.5 3.3} {
            dict set doubled rows $corner $vdd [dict create g_pd 2.0 g_pd_dn 2.0]
        }
    }
    set loop [swadt::loop::run $spec $presets $ss_slow $logic $pump $doubled]
    list [dict get $loop loop_cf_units] [near [dict get $loop loop_g] 0.38519 1e-4]
} -result {6 ok}

# With the current of pump_slope.tab, 20 uA less 5 uA/V, the product at
# the tt 3.3 V lock of 1.375 V is 24 ns/V x 13.125 uA; a detector gain of
# 2.1 at ff_cold 2.5 V against 1 elsewhere spreads the gains wider than the
# band, which the sizing refuses.
test loop-5.8 {gains spread wider than the band fail the sizing} -body {
    set spread $gpd
    dict set spread rows ff_cold 2.5 g_pd 2.1
    swadt::loop::run $spec $presets $ss_slow $logic [swadt::loop::read_pump [case pump_slope.tab]] $spread
} -returnCodes error -match glob -result {the loop gains spread * to 1 over the corners and supplies, wider than the band of 0.25 to 0.50}

# The DN gain is given beside the band and flagged outside it: with 3
# squares it is g_pd_dn x 24 ns/V x 9.6 uA / 0.648 pF = 0.35556 g_pd_dn, so
# 0.70 and 0.71 lie just under and just over 0.25, and 1.40 and 1.41 just
# under and just over 0.5.
proc dn_flags {value} {
    set gains $::gpd
    foreach corner {tt ss_hot ff_cold} {
        foreach vdd {2.5 3.3} {
            dict set gains rows $corner $vdd g_pd_dn $value
        }
    }
    set loop [swadt::loop::run $::spec $::presets $::ss_slow $::logic $::pump $gains]
    set sizing [dict merge $loop {spec {fingers_max 10} pmos_fingers 8 nmos_fingers 8}]
    list [format %.4f [dict get $loop loop_g_dn_low]] [llength [swadt::report::budget_flags $sizing]]
}

test loop-5.9 {a DN gain just under or over the band is flagged, just inside it is not} -body {
    list [dn_flags 0.70] [dn_flags 0.71] [dn_flags 1.40] [dn_flags 1.41]
} -result {{0.2489 1} {0.2524 0} {0.4978 0} {0.5013 1}}

test loop-5.10 {the flag names the DN gain and the band} -body {
    set gains $gpd
    dict set gains rows ss_hot 3.3 g_pd_dn 0.5
    set loop [swadt::loop::run $spec $presets $ss_slow $logic $pump $gains]
    swadt::report::budget_flags [dict merge $loop {spec {fingers_max 10} pmos_fingers 8 nmos_fingers 8}]
} -result {{the loop gain of DN, 0.178 to 0.356 over the lock points, leaves the band of 0.25 to 0.50}}

# ----------------------------------------------------------------------------
# Band of the loop gain
# ----------------------------------------------------------------------------
# Products and squares in units of one square, so a product over a count is
# the loop gain.

test loop-7.1 {gains spread exactly 2 to 1 fit the band} -body {
    list [swadt::loop::band {5 10} 10 1.0] [swadt::loop::band {10 5} 10 1.0]
} -result {20 20}

test loop-7.2 {gains spread just past 2 to 1 fail, in both orders} -body {
    list [catch {swadt::loop::band {5 10.01} 20 1.0}] [catch {swadt::loop::band {10.01 5} 20 1.0}]
} -result {1 1}

test loop-7.3 {a greatest gain just over the band adds a square} -body {
    list [swadt::loop::band {6 10.5} 20 1.0] [swadt::loop::band {10.5 6} 20 1.0]
} -result {21 21}

test loop-7.4 {a least gain just under the band takes a square off} -body {
    list [swadt::loop::band {4.9 9} 20 1.0] [swadt::loop::band {9 4.9} 20 1.0]
} -result {19 19}

test loop-7.5 {gains that no whole count keeps inside fail} -body {
    swadt::loop::band {5.2 10.3} 20 1.0
} -returnCodes error -result {no whole count of squares keeps the loop gain within 0.25 to 0.50: 21 squares give 0.248 to 0.490}

test loop-7.6 {a garbled product and no product fail} -body {
    list [catch {swadt::loop::band {5 abc} 20 1.0} message] $message \
        [catch {swadt::loop::band {} 20 1.0} message] $message
} -result {1 {band: a product is not a positive number (abc)} 1 {band: no loop gain to place}}

# ----------------------------------------------------------------------------
# Pump and detector gain tables
# ----------------------------------------------------------------------------

test loop-8.1 {the hand pump table reads whole, in A} -body {
    lassign [swadt::loop::current [swadt::loop::entry $pump ff_cold 3.3] 1.5] up dn
    list [dict size [dict get $pump rows]] [near $up 10.4e-6 1e-9] [near $dn 9.6e-6 1e-9]
} -result {3 ok ok}

test loop-8.2 {the pump current lies on the line between two rows} -body {
    set slope [swadt::loop::read_pump [case pump_slope.tab]]
    lassign [swadt::loop::current [swadt::loop::entry $slope tt 3.3] 1.375] up dn
    list [near $up 13.125e-6 1e-9] [near $dn 6.5625e-6 1e-9]
} -result {ok ok}

test loop-8.3 {a control voltage outside the pump table is refused} -body {
    swadt::loop::current [swadt::loop::entry $pump tt 3.3] 3.01
} -returnCodes error -result {VCTRL 3.010 V lies outside the pump table's 0.00..3.00 V}

test loop-8.4 {garbled pump current} -body {
    swadt::loop::read_pump [case pump_garbled.tab]
} -returnCodes error -result "[case pump_garbled.tab]:12: dn_ua: not a positive number (9.6O0)"

test loop-8.5 {pump table without a corner's rows} -body {
    swadt::loop::read_pump [case pump_missing_row.tab]
} -returnCodes error -result "[case pump_missing_row.tab]: no rows for ff_cold 3.3 V"

test loop-8.6 {pump rows out of order} -body {
    swadt::loop::read_pump [case pump_order.tab]
} -returnCodes error -result "[case pump_order.tab]:8: tt 2.5 V: VCTRL 1.00 V does not rise past 2.0 V"

test loop-8.7 {garbled detector gain} -body {
    swadt::loop::read_gpd [case gpd_garbled.tab]
} -returnCodes error -result "[case gpd_garbled.tab]:8: g_pd_up: not a positive number (l.000)"

test loop-8.8a {a DN detector gain that is not positive} -body {
    swadt::loop::read_gpd [case gpd_dn_garbled.tab]
} -returnCodes error -result "[case gpd_dn_garbled.tab]:11: g_pd_dn: not a positive number (-1.000)"

test loop-8.8 {detector gain table without a row} -body {
    swadt::loop::read_gpd [case gpd_missing_row.tab]
} -returnCodes error -result "[case gpd_missing_row.tab]: missing row tt 3.3"

test loop-8.9 {missing pump and detector gain tables} -body {
    list [catch {swadt::loop::read_pump [case nokit_pump.tab]}] \
        [catch {swadt::loop::read_gpd [case nokit_gpd.tab]}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Lock from reset
# ----------------------------------------------------------------------------
# Hand case: a stage of 20 ns at 0 V rising 40 ns/V, T = 160 ns, t_cp = 2 ns,
# 10 uA into 1 pF, lock delay 60 ns. UP is held to T/4 - delay/2 - t_cp for
# three cycles (28, 22.4 and 17.92 ns against errors of 40, 28.8 and
# 19.84 ns), then follows the error, which falls by 1 - g = 0.6 a cycle:
# 12.672, 7.6032, 4.5619, 2.7372, 1.6423 and 0.98537 ns at cycle 8. With a
# period ten times longer the window never binds and the error is 40 x 0.6^n,
# 1.1197 ns at cycle 7.

set hand_stage [dict create curve {0.0 20e-9 1.0 60e-9 2.0 100e-9}]

test loop-6.1 {lock within a margin just over the cycle 8 error} -body {
    swadt::loop::lock_time $hand_stage 160e-9 60e-9 10e-6 1e-12 2e-9 0.986e-9
} -result 8

test loop-6.2 {a margin just under it takes one cycle more} -body {
    swadt::loop::lock_time $hand_stage 160e-9 60e-9 10e-6 1e-12 2e-9 0.985e-9
} -result 9

test loop-6.3 {the UP window costs a cycle against the open loop} -body {
    list [swadt::loop::lock_time $hand_stage 1600e-9 60e-9 10e-6 1e-12 2e-9 1.2e-9] \
        [swadt::loop::lock_time $hand_stage 160e-9 60e-9 10e-6 1e-12 2e-9 1.2e-9]
} -result {7 8}

test loop-6.4 {a lock delay that the closing window never reaches} -body {
    swadt::loop::lock_time $hand_stage 160e-9 90e-9 10e-6 1e-12 2e-9 1e-9
} -returnCodes error -result {lock_time: no lock within 1000 cycles}

test loop-6.5 {an UP window shut from the start} -body {
    swadt::loop::lock_time $hand_stage 160e-9 60e-9 10e-6 1e-12 31e-9 1e-9
} -returnCodes error -match glob -result {lock_time: the UP window closes at VCTRL 0.000 V*}

test loop-6.6 {garbled pump current} -body {
    swadt::loop::lock_time $hand_stage 160e-9 60e-9 abc 1e-12 2e-9 1e-9
} -returnCodes error -result {lock_time: i_cp is not a number (abc)}

test loop-6.7 {the prediction of the hand case names its point and the discrete f_u} -body {
    set predict [dict get [swadt::loop::run $spec $presets $ss_slow $logic $pump $gpd] loop_predict]
    list [dict get $predict corner] [dict get $predict vdd] [dict get $predict k] \
        [string is integer -strict [dict get $predict lock_cycles]] \
        [near [dict get $predict fu_khz] 483.9 1e-3]
} -result {tt 3.3 0.12 1 ok}

# A pump entry whose UP current is 10 uA everywhere gives the lock of the
# number 10 uA; one of 20 uA halves the slew in cycles of the window.
test loop-6.8 {lock from reset with the current of a pump entry} -body {
    set flat [dict create curve {0.0 10e-6 5e-6 3.0 10e-6 5e-6}]
    set strong [dict create curve {0.0 20e-6 10e-6 3.0 20e-6 10e-6}]
    list [swadt::loop::lock_time $hand_stage 160e-9 60e-9 $flat 1e-12 2e-9 0.986e-9] \
        [expr {[swadt::loop::lock_time $hand_stage 160e-9 60e-9 $strong 1e-12 2e-9 0.986e-9] < 8}]
} -result {8 1}

# With G_PD = 1.5 the window holds four cycles (errors 40, 28.8, 19.84 and
# 12.672 ns against windows of 28, 22.4, 17.92 and 14.34 ns), then UP is
# 1.5 times the error and the error falls by 1 - 0.6 a cycle: 6.937,
# 2.775, 1.110 and 0.444 ns, inside the margin at cycle 7.
test loop-6.10 {a detector gain of 1.5 locks a cycle sooner} -body {
    list [swadt::loop::lock_time $hand_stage 160e-9 60e-9 10e-6 1e-12 2e-9 0.986e-9 0.0 1000 1.5] \
        [catch {swadt::loop::lock_time $hand_stage 160e-9 60e-9 10e-6 1e-12 2e-9 0.986e-9 0.0 1000 0}]
} -result {7 1}

test loop-6.9 {a pump entry without its curve is refused} -body {
    swadt::loop::lock_time $hand_stage 160e-9 60e-9 {up 10e-6} 1e-12 2e-9 1e-9
} -returnCodes error -result {lock_time: i_cp is neither a number nor a pump entry (up 10e-6)}

cleanupTests
