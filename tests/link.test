# ============================================================================
# link.test   coupled tank model against the hand figures
# ============================================================================
# The hand figures come from "swadt TX stage: architecture" (sections 3.2 and
# 4.4) and "Design review of the TX stage plan" (finding 1). They were made
# with R_RECT,nom = 65 ohm and rounded, so the tolerances cover that rounding
# and no more than a few percent beyond it.

package require tcltest 2.5
namespace import -force tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
source [file join $root swadt swadt.tcl]

set spec  [swadt::spec::read [file join $root tests cases spec_ref.spec]]
set plain [swadt::link::tank $spec 0.0]
set tuned [swadt::link::tank $spec 5.0]

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value, expected $expected within [expr {100 * $tolerance}]%"
}

proc figure {tank k vdd name} {
    dict get [swadt::link::point $tank $k $vdd] $name
}

# ----------------------------------------------------------------------------
# Nominal point
# ----------------------------------------------------------------------------
# Re(Z_EQ) = (4 3.3 / pi)^2 / (2 0.1) = 88.27 ohm by hand.

test link-1.1 {Re(Z_EQ) at k_nom, 3.3 V is 88 ohm} -body {
    near [figure $plain 0.12 3.3 zeq_re] 88.27 0.001
} -result ok

test link-1.2 {R_RECT,nom is about 65 ohm} -body {
    near [dict get $plain rrect_nom] 65 0.02
} -result ok

test link-1.3 {R_RECT follows k} -body {
    list [near [figure $plain 0.3 3.3 rrect] [expr {[dict get $plain rrect_nom] * 2.5}] 1e-12] \
         [near [expr {[dict get $plain zca] / [figure $plain 0.3 3.3 rrect]}] 1.6 1e-12]
} -result {ok ok}

test link-1.4 {C_A is about 90 pF} -body {
    near [dict get $plain ca] 90e-12 0.02
} -result ok

test link-1.5 {C1 is 36.74 pF at X_D = 0 and 37.03 pF at 5 ohm} -body {
    list [near [dict get $plain c1] 36.74e-12 0.0005] [near [dict get $tuned c1] 37.03e-12 0.0005]
} -result {ok ok}

# ----------------------------------------------------------------------------
# Low coupling, finding 1
# ----------------------------------------------------------------------------
# Z_EQ = 36.9 + j2.6 ohm at k = 0.05 without X_D. Q_max is 26 pC at 3.3 V and
# 19 pC at 2.5 V; X_D = 5 ohm gives phi = 11.6 deg and about 211 pC.

test link-2.1 {Z_EQ at k = 0.05 is 36.9 + j2.6 ohm} -body {
    list [near [figure $plain 0.05 3.3 zeq_re] 36.9 0.01] [near [figure $plain 0.05 3.3 zeq_im] 2.6 0.03]
} -result {ok ok}

test link-2.2 {Q_max at k = 0.05, 3.3 V, X_D = 0 is 26 pC} -body {
    near [figure $plain 0.05 3.3 q_max] 26e-12 0.05
} -result ok

test link-2.3 {Q_max at k = 0.05, 2.5 V, X_D = 0 is 19 pC} -body {
    near [figure $plain 0.05 2.5 q_max] 19e-12 0.05
} -result ok

test link-2.4 {Q_max at k = 0.05, 3.3 V, X_D = 5 ohm is 211 pC} -body {
    near [figure $tuned 0.05 3.3 q_max] 211e-12 0.05
} -result ok

test link-2.5 {phase at k = 0.05 is 4.0 deg, and 11.6 deg with X_D = 5 ohm} -body {
    list [near [figure $plain 0.05 3.3 phi_deg] 4.0 0.02] [near [figure $tuned 0.05 3.3 phi_deg] 11.6 0.02]
} -result {ok ok}

test link-2.6 {capacitive Z_EQ gives no transition charge} -body {
    swadt::link::qmax 4.26e7 {36.9 -2.6} 3.3
} -result 0.0

# ----------------------------------------------------------------------------
# Eq. (2) of the paper
# ----------------------------------------------------------------------------
# Eq. (2) of "A Reconfigurable Cross-Connected Wireless-Power Transceiver for
# Bidirectional Device-to-Device Wireless Charging" (section III-B) gives
# Im(Z_EQ) = Re(Z_EQ) R_RECT / |Z_CA| and neglects r1 and r2. At the
# reference values r1 takes 7% of Re(Z_EQ) and r2 adds 10% to the secondary
# resistance, so eq. (2) reads high by about 19% (exact / eq. (2) = 0.84);
# the test allows 0.80 to 0.88. With coils of Q = 1e6 it must hold to 0.1%.

proc eq2_ratio {tank} {
    set point [swadt::link::point $tank 0.12 3.3]
    set approximation [expr {[dict get $point zeq_re] * [dict get $point rrect] / [dict get $tank zca]}]
    expr {[dict get $point zeq_im] / $approximation}
}

test link-3.1 {Im(Z_EQ) at k_nom against eq. (2)} -body {
    set ratio [eq2_ratio $plain]
    expr {$ratio >= 0.80 && $ratio <= 0.88 ? "ok" : $ratio}
} -result ok

test link-3.2 {eq. (2) holds for lossless coils} -body {
    near [eq2_ratio [swadt::link::tank [dict merge $spec {q1 1e6 q2 1e6}] 0.0]] 1.0 0.001
} -result ok

test link-3.3 {Z_EQ is inductive over the coupling range} -body {
    set capacitive {}
    foreach k {0.05 0.08 0.12 0.2 0.3} {
        if {[figure $plain $k 2.5 zeq_im] <= 0} {
            lappend capacitive $k
        }
    }
    set capacitive
} -result {}

# ----------------------------------------------------------------------------
# Power balance
# ----------------------------------------------------------------------------
# The bridge power must equal the output power plus the losses in r1 and r2,
# which checks the secondary current by a second route.

test link-4.1 {bridge power = output power + coil losses} -body {
    set result {}
    foreach tank [list $plain $tuned] {
        foreach k {0.05 0.12 0.3} {
            set point [swadt::link::point $tank $k 3.3]
            dict with point {}
            set losses [expr {0.5 * $i_pk * $i_pk * [dict get $tank r1]
                              + 0.5 * $i2_pk * $i2_pk * [dict get $tank r2]}]
            lappend result [near [expr {$p_out + $losses}] $p_in 1e-9]
        }
    }
    lsort -unique $result
} -result ok

test link-4.2 {bridge power at k_nom from Z_EQ by hand} -body {
    set point [swadt::link::point $tuned 0.12 3.3]
    dict with point {}
    set drive [expr {4 * 3.3 / acos(-1)}]
    near $p_in [expr {0.5 * $drive * $drive * $zeq_re / ($zeq_re * $zeq_re + $zeq_im * $zeq_im)}] 1e-9
} -result ok

# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

test link-5.1 {power out of reach of the coils} -body {
    swadt::link::tank [dict merge $spec {q1 5}] 0.0
} -returnCodes error -match glob -result {power 0.1 W at k_nom needs Re(Z_EQ) = 88.27 ohm, outside the reachable *}

test link-5.2 {primary reactance above omega l1} -body {
    swadt::link::tank $spec 700.0
} -returnCodes error -match glob -result {primary reactance 700.0 ohm outside 0..omega l1 *}

cleanupTests
