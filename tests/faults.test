# ============================================================================
# faults.test   predicted figures of the planted circuit faults
# ============================================================================

package require tcltest 2.5
namespace import -force tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root swadt swadt.tcl]

proc case {name} {
    file join $::root tests cases $name
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value, expected $expected within [expr {100 * $tolerance}]%"
}

# ----------------------------------------------------------------------------
# PMOS halved
# ----------------------------------------------------------------------------
# Hand case at ss_hot, 2.5 V from tests/cases/tab_hand.tab: 7.6 kohm um PMOS,
# 3.2 kohm um NMOS, Re(Z_EQ) = 30 ohm. 4000 um and 3200 um give 1.9 + 1.0 =
# 2.9 ohm and 30 / 32.9 = 91.19 %. Ten fingers halve to five, 2000 um and
# 4.8 ohm, 86.21 %. Eight fingers of 3200 um give 3.375 ohm and 89.89 %,
# and halve to four, 1600 um and 5.75 ohm, 83.92 %.

set table [swadt::chartable::read [case tab_hand.tab]]
proc hand_sizing {fingers pmos_um} {
    dict create pmos_um $pmos_um nmos_um 3200 pmos_fingers $fingers \
        points [list [dict create k 0.05 vdd 2.5 corner ss_hot zeq_re 30.0]]
}

test faults-1.1 {ten fingers: the clean and the five-finger bridge} -body {
    set figures [swadt::faults::pmos_halved [hand_sizing 10 4000] $table ss_hot 2.5 0.05]
    list [near [dict get $figures clean] 91.185 1e-4] [near [dict get $figures faulted] 86.207 1e-4] \
        [dict get $figures pmos_um]
} -result {ok ok 2000.0}

test faults-1.2 {eight fingers halve to four} -body {
    set figures [swadt::faults::pmos_halved [hand_sizing 8 3200] $table ss_hot 2.5 0.05]
    list [near [dict get $figures clean] 89.888 1e-4] [near [dict get $figures faulted] 83.916 1e-4]
} -result {ok ok}

test faults-1.3 {exactly half, the lower half of an odd count} -body {
    list [swadt::faults::halved 10] [swadt::faults::halved 8] [swadt::faults::halved 9] \
        [swadt::faults::halved 2]
} -result {5 4 4 1}

test faults-1.3a {a count that cannot be halved} -body {
    list [catch {swadt::faults::halved 1} one] $one [catch {swadt::faults::halved ten} word] $word \
        [catch {swadt::faults::halved {}}]
} -result {1 {faults: a PMOS of 1 fingers cannot be halved} 1 {faults: a PMOS of ten fingers cannot be halved} 1}

test faults-1.4 {a point that the sizing did not compute} -body {
    swadt::faults::pmos_halved [hand_sizing 10 4000] $table tt 2.5 0.05
} -returnCodes error -result {faults: no entry of points at tt, 2.5 V, k 0.05}

# Slack of the lock point by hand, from tests/cases/qtrans_hand.tab, whose
# charge is q = 8 + 3.5 d fC/um at d uA/um whatever the share, and t_cp =
# 3 ns from logic_hand.tab. Z = 30 + j30 ohm at 2.5 V: I_pk = 10 / pi /
# 42.426 = 75.026 mA, phi = pi / 4, I_tr = 75.026 x 0.5 / 0.7854 = 47.763 mA.
# 4000 um and 3200 um: Q = 8 x 7200 + 3.5 x 47763 = 224.771 pC, t_swing =
# 4.7059 ns, t_late = 2.3530 + phi / omega (18.4369 ns) = 20.7899 ns, slack
# 13.0840 ns. Half the PMOS, 2000 um: Q = 208.771 pC, t_swing = 4.3710 ns,
# t_late = 20.6224 ns, slack 13.2514 ns.

set charge [swadt::chartable::read_charge [case qtrans_hand.tab]]
set logic  [swadt::loop::read_logic [case logic_hand.tab]]
set omega  [expr {2 * acos(-1) * 6.78e6}]

test faults-1.5 {slack of the lock point against the hand case} -body {
    list [near [expr {1e9 * [swadt::faults::lock_slack $omega {30.0 30.0} 2.5 $charge $logic ss_hot 4000 3200]}] \
            13.0840 1e-4] \
        [near [expr {1e9 * [swadt::faults::lock_slack $omega {30.0 30.0} 2.5 $charge $logic ss_hot 2000 3200]}] \
            13.2514 1e-4]
} -result {ok ok}

test faults-1.6 {the least faulted slack in both orders, the first of equals} -body {
    set early [dict create corner tt faulted -0.20]
    set late  [dict create corner ss_hot faulted -0.19]
    set equal [dict create corner ff_cold faulted -0.20]
    list [dict get [swadt::faults::least [list $early $late]] corner] \
        [dict get [swadt::faults::least [list $late $early]] corner] \
        [dict get [swadt::faults::least [list $early $equal]] corner]
} -result {tt tt tt}

test faults-1.7 {no point to aim at} -body {
    swadt::faults::least {}
} -returnCodes error -result {faults: no point to aim at}

# ----------------------------------------------------------------------------
# Lock flip-flop removed
# ----------------------------------------------------------------------------
# The hand stage of loop.test, with a DN of 2 ns after each cycle in which
# the drain returns before NT2 rises: pulses of 26, 20.8 and 16.64 ns, then
# the error 14.624 ns and on, 1.1372 ns at cycle 8, so lock at cycle 9
# against cycle 8 without the DN. A DN of 28 ns leaves nothing of the
# first window of 28 ns, so VCTRL stalls at once.

set hand_stage [dict create curve {0.0 20e-9 1.0 60e-9 2.0 100e-9}]

test faults-2.1 {the DN costs one cycle} -body {
    list [swadt::loop::lock_time $hand_stage 160e-9 60e-9 10e-6 1e-12 2e-9 0.986e-9 0.0] \
        [swadt::loop::lock_time $hand_stage 160e-9 60e-9 10e-6 1e-12 2e-9 0.986e-9 2e-9]
} -result {8 9}

test faults-2.2 {a DN as long as the window stalls VCTRL} -body {
    swadt::loop::lock_time $hand_stage 160e-9 60e-9 10e-6 1e-12 2e-9 0.986e-9 28e-9
} -returnCodes error -result {lock_time: VCTRL stalls at 0.000 V, 40.00 ns short of lock}

# ----------------------------------------------------------------------------
# One VCDL stage dropped
# ----------------------------------------------------------------------------
# A deadtime of 2 ns against a swing of 5 ns leaves 60 % of the supply on
# the drain; a deadtime past the swing leaves none.

test faults-3.1 {drain left by a short deadtime} -body {
    list [near [swadt::faults::unswung 2e-9 5e-9] 60.0 1e-9] [swadt::faults::unswung 6e-9 5e-9]
} -result {ok 0.0}

test faults-3.2 {a swing of no length} -body {
    swadt::faults::unswung 2e-9 0.0
} -returnCodes error -result {faults: t_swing 0.0 is not positive}

# ----------------------------------------------------------------------------
# The reference design
# ----------------------------------------------------------------------------

test faults-4.1 {the sizing dict names each fault's row and point} -setup {
    namespace eval loaded [list source [file join $root build sizing tx100mw.tcl]]
} -body {
    set result {}
    foreach entry [dict get $loaded::sizing fault_predict] {
        lappend result [dict get $entry fault] [dict get $entry row] [dict get $entry corner] \
            [dict get $entry vdd] [dict get $entry k]
    }
    set result
} -cleanup {
    namespace delete loaded
} -result {pmos_halved efficiency ss_hot 2.5 0.05 pmos_halved zvs_2v5 ss_hot 2.5 0.05 lock_flipflop zvs_reset ss_hot 3.3 0.12 vcdl_stage_dropped zvs_2v5 ff_cold 2.5 0.3}

cleanupTests
