# ============================================================================
# tank.test   tank check: judgement, ngspice output and hand figures
# ============================================================================

package require tcltest 2.5
namespace import -force tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks tank.tcl]

namespace eval tank_test {
    variable cases   [file join $::root tests cases]
    variable spec    [swadt::spec::read [file join $cases spec_ref.spec]]
    variable scratch [makeDirectory tank_params]
    variable runs    [dict create]
}

proc tank_test::near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value, expected $expected within [expr {100 * $tolerance}]%"
}

proc tank_test::output {name} {
    variable cases
    swadt::tank::text [file join $cases $name] "test output"
}

# rows {k re im ratio corner vdd} of the given ratios and Im(Z_EQ)
proc tank_test::rows {ratios ims} {
    set rows {}
    foreach ratio $ratios im $ims k {0.05 0.06 0.07} {
        lappend rows [list $k 30.0 $im $ratio tt 3.3]
    }
    return $rows
}

# Bench parameters of a tank dict of swadt::link::tank, with zero presets.
proc tank_test::params {name tank {leave {}}} {
    variable scratch
    set text ".param freq = 6.78e6\n"
    foreach key {l1 l2 r1 r2 c1 c2 ca rrect_nom k_nom} {
        if {$key ni $leave} {
            append text [format ".param %s = %.12g\n" [string map {k_nom knom} $key] [dict get $tank $key]]
        }
    }
    foreach key {il1_0 il2_0 vc1_0 vc2_0 vca_0} {
        append text ".param $key = 0\n"
    }
    set path [file join $scratch $name.sp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Z_EQ {k {re im}} of a tank over the 26 couplings, one ngspice run a tank
proc tank_test::impedances {name tank} {
    variable runs
    variable spec
    if {![dict exists $runs $name]} {
        set log [swadt::tank::simulate [params $name $tank]]
        dict set runs $name [swadt::tank::parse $log [swadt::sizing::couplings $spec]]
    }
    dict get $runs $name
}

# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

test tank-1.1 {Im(Z_EQ) just below zero fails} -body {
    dict get [swadt::tank::judge [tank_test::rows {3 3 3} {5 -0.001 5}] 2] pass
} -result 0

test tank-1.2 {Im(Z_EQ) just above zero passes} -body {
    dict get [swadt::tank::judge [tank_test::rows {3 3 3} {5 0.001 5}] 2] pass
} -result 1

test tank-1.3 {a ratio of 1.99 fails} -body {
    set result [swadt::tank::judge [tank_test::rows {3 1.99 3} {5 5 5}] 2]
    list [dict get $result pass] [dict get $result reason]
} -result {0 {Q_max / Q_need below 2 at k = 0.06, least 1.9900 at k = 0.06 (tt, 3.3 V)}}

test tank-1.4 {a ratio of 2.01 passes} -body {
    dict get [swadt::tank::judge [tank_test::rows {3 2.01 3} {5 5 5}] 2] pass
} -result 1

test tank-1.5 {the least ratio is the worst, lower one first} -body {
    lindex [dict get [swadt::tank::judge [tank_test::rows {2.2 2.4 2.3} {5 5 5}] 2] worst] 0
} -result 0.05

test tank-1.6 {the least ratio is the worst, lower one last} -body {
    lindex [dict get [swadt::tank::judge [tank_test::rows {2.4 2.3 2.2} {5 5 5}] 2] worst] 0
} -result 0.07

test tank-1.7 {the least Im(Z_EQ) is reported, lower one first} -body {
    lindex [dict get [swadt::tank::judge [tank_test::rows {3 3 3} {4 6 5}] 2] inductive] 0
} -result 0.05

test tank-1.8 {the least Im(Z_EQ) is reported, lower one last} -body {
    lindex [dict get [swadt::tank::judge [tank_test::rows {3 3 3} {6 5 4}] 2] inductive] 0
} -result 0.07

test tank-1.9 {a row that is not a number is refused} -body {
    swadt::tank::judge [tank_test::rows {3 n/a 3} {5 5 5}] 2
} -returnCodes error -result {row '0.06 30.0 5 n/a tt 3.3' holds 'n/a', not a number}

test tank-1.10 {no rows is no pass} -body {
    swadt::tank::judge {} 2
} -returnCodes error -result {no couplings to judge}

# ----------------------------------------------------------------------------
# ngspice output and inputs
# ----------------------------------------------------------------------------

test tank-2.1 {a complete output gives all 26 couplings in order} -body {
    set impedances [swadt::tank::parse [tank_test::output tank_complete.out] \
        [swadt::sizing::couplings $tank_test::spec]]
    list [dict size $impedances] [lindex [dict keys $impedances] 0] [lindex [dict keys $impedances] end] \
        [dict get $impedances 0.09]
} -result {26 0.05 0.3 {48.9149 14.3213}}

test tank-2.2 {a missing coupling line fails} -body {
    swadt::tank::parse [tank_test::output tank_missing.out] [swadt::sizing::couplings $tank_test::spec]
} -returnCodes error -result {ngspice output has no line for k = 0.17}

test tank-2.3 {a garbled value fails} -body {
    swadt::tank::parse [tank_test::output tank_garbled.out] [swadt::sizing::couplings $tank_test::spec]
} -returnCodes error -result {ngspice output line 22: cannot read 'k 0.21 zeq_re 110.92 zeq_im 50.76o7'}

test tank-2.4 {a repeated coupling fails} -body {
    swadt::tank::parse [tank_test::output tank_duplicate.out] [swadt::sizing::couplings $tank_test::spec]
} -returnCodes error -result {ngspice output line 14: k = 0.12 appears twice}

test tank-2.5 {an ngspice error line fails} -body {
    swadt::tank::parse [tank_test::output tank_error.out] [swadt::sizing::couplings $tank_test::spec]
} -returnCodes error -result {ngspice output line 22: Error: vector zeq_im: no such vector.}

test tank-2.6 {a missing ngspice fails} -setup {
    set saved $swadt::tank::ngspice
    set swadt::tank::ngspice nokit-ngspice
} -body {
    swadt::tank::simulate [tank_test::params plain [swadt::link::tank $tank_test::spec 0.0 65.78]]
} -cleanup {
    set swadt::tank::ngspice $saved
} -returnCodes error -result {nokit-ngspice not found}

test tank-2.7 {an ngspice error on the deck fails} -body {
    swadt::tank::simulate [tank_test::params no_ca [swadt::link::tank $tank_test::spec 0.0 65.78] ca]
} -returnCodes error -match glob -result {ngspice failed: *Undefined parameter \[ca\]*}

test tank-2.8 {a missing sizing file fails the check} -body {
    swadt::tank::main [list [file join $tank_test::cases tank_none.tcl] [file join $tank_test::cases tank_none.sp]]
} -match glob -output "tank: FAIL (*tank_none.tcl: cannot open sizing file*" -result 1

test tank-2.9 {parameters of another sizing are refused} -body {
    set sizing [dict create spec {frequency 6.78e6 k_nom 0.12}]
    set params [dict create freq 6.78e6 knom 0.12]
    foreach key {l1 l2 r1 r2 c1 c2 ca rrect_nom} {
        dict set sizing $key 1.0
        dict set params $key 1.000001
    }
    swadt::tank::check_pairing $sizing $params
    dict set params c1 1.001
    swadt::tank::check_pairing $sizing $params
} -returnCodes error -result {params: c1 = 1.001 but the sizing has c1 = 1.0}

# ----------------------------------------------------------------------------
# .ac against the link model and the hand figures
# ----------------------------------------------------------------------------
# The tanks are those of the hand figures: the reference spec, R_RECT,nom =
# 65.78 ohm and |Z_CA| = 4 R_RECT,nom, with X_D = 0 or 5 ohm.

test tank-3.1 {.ac Z_EQ against swadt::link::zeq within 0.5%} -body {
    set tank   [swadt::link::tank $tank_test::spec 5.0 65.78]
    set result {}
    foreach k {0.05 0.12 0.3} {
        lassign [dict get [tank_test::impedances tuned $tank] $k] re im
        lassign [swadt::link::zeq $tank $k] model_re model_im
        lappend result [tank_test::near $re $model_re 0.005] [tank_test::near $im $model_im 0.005]
    }
    lsort -unique $result
} -result ok

# Eq. (2) of "A Reconfigurable Cross-Connected Wireless-Power Transceiver for
# Bidirectional Device-to-Device Wireless Charging" (section III-B) gives
# Im(Z_EQ) = Re(Z_EQ) R_RECT / |Z_CA| for C1 and C2 resonant and r1, r2
# neglected. It is compared at k = 0.3, where k^2 Q1 Q2 = 900, with X_D = 0.
# With the reference coils (Q = 100) the .ac Im(Z_EQ) came to 0.922 of
# eq. (2) with the .ac Re(Z_EQ), because eq. (2) leaves out r1 and r2; the
# test allows 0.85 to 1.0, which a factor of 2 or a sign would leave. With
# coils of Q = 1e6 the two agreed to 1e-5, and the test allows 0.1%.

proc tank_test::eq2_ratio {name tank k} {
    lassign [dict get [impedances $name $tank] $k] re im
    set rrect [expr {[dict get $tank rrect_nom] * $k / [dict get $tank k_nom]}]
    expr {$im / ($re * $rrect / [dict get $tank zca])}
}

test tank-3.2 {.ac Im(Z_EQ) against eq. (2) with the reference coils} -body {
    set ratio [tank_test::eq2_ratio plain [swadt::link::tank $tank_test::spec 0.0 65.78] 0.3]
    expr {$ratio >= 0.85 && $ratio <= 1.0 ? "ok" : $ratio}
} -result ok

test tank-3.3 {.ac Im(Z_EQ) against eq. (2) with lossless coils} -body {
    set spec [dict merge $tank_test::spec {q1 1e6 q2 1e6}]
    tank_test::near [tank_test::eq2_ratio lossless [swadt::link::tank $spec 0.0 65.78] 0.3] 1.0 0.001
} -result ok

# Finding 1 of the design review: at k = 0.05 and 3.3 V, without switch
# resistance, Q_max is 26 pC at X_D = 0 and 211 pC at X_D = 5 ohm.

test tank-3.4 {.ac Q_max at k = 0.05, 3.3 V, X_D = 0 is 26 pC} -body {
    set zeq [dict get [tank_test::impedances plain [swadt::link::tank $tank_test::spec 0.0 65.78]] 0.05]
    tank_test::near [swadt::tank::charge_max [expr {2 * acos(-1) * 6.78e6}] $zeq 3.3 0.0] 26e-12 0.05
} -result ok

test tank-3.5 {.ac Q_max at k = 0.05, 3.3 V, X_D = 5 ohm is 211 pC} -body {
    set zeq [dict get [tank_test::impedances tuned [swadt::link::tank $tank_test::spec 5.0 65.78]] 0.05]
    tank_test::near [swadt::tank::charge_max [expr {2 * acos(-1) * 6.78e6}] $zeq 3.3 0.0] 211e-12 0.05
} -result ok

# ----------------------------------------------------------------------------
# .ac ratio against the sizing's own curve
# ----------------------------------------------------------------------------
# A sizing of the reference spec on the hand tables, its tank written at
# twelve digits. The deck prints six, so the ratios agree to about 1e-5.

test tank-4.1 {least Q_max / Q_need from the .ac against ratio_curve} -body {
    set leaves [dict create \
        pmos [swadt::leaves::read [file join $root cells pfinger.spice]] \
        nmos [swadt::leaves::read [file join $root cells nfinger.spice]]]
    set charge [swadt::chartable::read_charge [file join $tank_test::cases qtrans_hand.tab]]
    set sizing [swadt::sizing::run $tank_test::spec \
        [swadt::chartable::read [file join $tank_test::cases tab_hand.tab]] $charge $leaves]
    set tank   [swadt::link::tank $tank_test::spec [dict get $sizing x_d] [dict get $sizing rrect_nom]]
    set rows   [swadt::tank::evaluate $sizing $charge [tank_test::impedances hand $tank]]
    set result {}
    foreach row $rows entry [dict get $sizing ratio_curve] {
        lassign $row k - - ratio corner vdd
        lassign $entry model_k model_ratio model_corner model_vdd
        lappend result [expr {$k == $model_k && $corner eq $model_corner && $vdd == $model_vdd}] \
            [tank_test::near $ratio $model_ratio 1e-4]
    }
    list [llength $rows] [lsort -unique $result]
} -result {26 {1 ok}}

removeDirectory tank_params
namespace delete tank_test
cleanupTests
