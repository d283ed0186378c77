# ============================================================================
# link.test   coupled tank model against the hand figures
# ============================================================================
# The hand figures come from "swadt TX stage: architecture" (sections 3.2 and
# 4.4) and "Design review of the TX stage plan" (finding 1). They were made
# with R_RECT,nom = 65 ohm and rounded, so the impedance tests build the tank
# at the 65.78 ohm of the old planning rule, and the tolerances cover that
# rounding and no more than a few percent beyond it.

package require tcltest 2.5
namespace import -force tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
source [file join $root swadt swadt.tcl]

set spec  [swadt::spec::read [file join $root tests cases spec_ref.spec]]
set plain [swadt::link::tank $spec 0.0 65.78]
set tuned [swadt::link::tank $spec 5.0 65.78]
set pi    [expr {acos(-1)}]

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
# Re(Z_EQ) = (4 3.3 / pi)^2 / (2 0.1) = 88.27 ohm is the old planning rule,
# which the tank at 65.78 ohm meets. It puts only 79.4 mW into R_RECT.

test link-1.1 {the old planning rule gives 88.27 ohm and 79.4 mW} -body {
    list [near [figure $plain 0.12 3.3 zeq_re] 88.27 0.001] [near [figure $plain 0.12 3.3 p_out] 0.0794 0.02]
} -result {ok ok}

test link-1.2 {R_RECT,nom puts the target power into R_RECT with the switches in series} -body {
    set result {}
    foreach {x_d r_sw} {0.0 0.0  5.0 1.8  2.5 3.6} {
        set rrect [swadt::link::load_for_power $spec $x_d $r_sw]
        set tank  [swadt::link::tank $spec $x_d $rrect]
        lappend result [near [dict get [swadt::link::point $tank 0.12 3.3 $r_sw] p_out] 0.1 0.01]
    }
    set result
} -result {ok ok ok}

test link-1.2.1 {the switches lower the power at a fixed load} -body {
    set tank [swadt::link::tank $spec 5.0 [swadt::link::load_for_power $spec 5.0 1.8]]
    list [near [dict get [swadt::link::point $tank 0.12 3.3 1.8] p_out] 0.1 0.01] \
         [expr {[dict get [swadt::link::point $tank 0.12 3.3 0.0] p_out] > 0.1}]
} -result {ok 1}

test link-1.2.2 {a target beyond the coils' reach is refused with the keys} -body {
    swadt::link::load_for_power [dict merge $spec {power 1.0}] 5.0 1.8
} -returnCodes error -match glob -result {power 1.0 W into R_RECT at k_nom and 3.3 V is out of reach of these coils (power, l1, l2, q1, q2, k_nom)}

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
    near [eq2_ratio [swadt::link::tank [dict merge $spec {q1 1e6 q2 1e6}] 0.0 65.78]] 1.0 0.001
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
# The supply power must equal the output power plus the losses in the
# switches, r1 and r2, which checks the secondary current by a second route.

test link-4.1 {supply power = output power + switch and coil losses} -body {
    set result {}
    foreach tank [list $plain $tuned] {
        foreach k {0.05 0.12 0.3} {
            foreach r_sw {0.0 1.8} {
                set point [swadt::link::point $tank $k 3.3 $r_sw]
                dict with point {}
                set coils [expr {0.5 * $i_pk * $i_pk * [dict get $tank r1]
                                 + 0.5 * $i2_pk * $i2_pk * [dict get $tank r2]}]
                lappend result [near [expr {$p_out + $coils}] $p_bridge 1e-9] \
                    [near [expr {$p_bridge + 0.5 * $i_pk * $i_pk * $r_sw}] $p_supply 1e-9]
            }
        }
    }
    lsort -unique $result
} -result ok

test link-4.2 {supply power at k_nom from Z_EQ and the switches by hand} -body {
    set point [swadt::link::point $tuned 0.12 3.3 1.8]
    dict with point {}
    set drive [expr {4 * 3.3 / acos(-1)}]
    set re    [expr {$zeq_re + 1.8}]
    list [near $p_supply [expr {0.5 * $drive * $drive * $re / ($re * $re + $zeq_im * $zeq_im)}] 1e-9] \
         [near $phi_deg [expr {atan2($zeq_im, $re) * 180 / $pi}] 1e-9]
} -result {ok ok}

# The second computation of the load power is an ngspice .ac of the bench
# tank (benches/tank.inc) driven by the fundamental 4 VDD / pi through the
# switch resistance, at the solution for X_D = 5 ohm and 1.8 ohm of switches.

test link-4.3 {load power at the solution against ngspice .ac} -body {
    set scratch [makeDirectory link_ac]
    set rrect [swadt::link::load_for_power $spec 5.0 1.8]
    set tank  [swadt::link::tank $spec 5.0 $rrect]
    file copy -force [file join $root tests cases power_ac.sp] [file join $root benches tank.inc] $scratch
    set channel [open [file join $scratch point.sp] w]
    puts $channel ".param freq = 6.78e6"
    foreach name {l1 l2 r1 r2 c1 c2 ca rrect_nom k_nom} {
        puts $channel [format ".param %s = %.12g" [string map {k_nom knom} $name] [dict get $tank $name]]
    }
    puts $channel ".param vdd = 3.3\n.param k = 0.12\n.param rsw = 1.8"
    puts $channel ".param il1_0 = 0\n.param il2_0 = 0\n.param vc1_0 = 0\n.param vc2_0 = 0\n.param vca_0 = 0"
    close $channel
    set here [pwd]
    cd $scratch
    set status [catch {exec ngspice -b power_ac.sp 2>@1} log]
    cd $here
    removeDirectory link_ac
    if {$status || ![regexp -line {^p_load = (\S+)} $log -> power]} {
        error "ngspice .ac did not print p_load:\n$log"
    }
    near $power 0.1 0.02
} -result ok

# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

test link-5.1 {power out of reach of lossy coils} -body {
    swadt::link::load_for_power [dict merge $spec {q1 5}] 0.0 0.0
} -returnCodes error -match glob -result {power 0.1 W into R_RECT at k_nom and 3.3 V is out of reach *}

test link-5.2 {primary reactance above omega l1} -body {
    swadt::link::tank $spec 700.0 65.78
} -returnCodes error -match glob -result {primary reactance 700.0 ohm outside 0..omega l1 *}

test link-5.3 {a load that is not positive} -body {
    swadt::link::tank $spec 5.0 0.0
} -returnCodes error -result {R_RECT,nom 0.0 ohm is not positive}

cleanupTests
