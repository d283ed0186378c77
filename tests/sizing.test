# ============================================================================
# sizing.test   switch sizing, X_D, table reader and written files
# ============================================================================

package require tcltest 2.5
namespace import -force tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set scratch [file join $root build test sizing]
source [file join $root swadt swadt.tcl]
file delete -force $scratch
file mkdir $scratch

proc case {name} {
    file join $::cases $name
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value, expected $expected within [expr {100 * $tolerance}]%"
}

proc point {sizing k vdd corner} {
    foreach point [dict get $sizing points] {
        if {[dict get $point k] == $k && [dict get $point vdd] == $vdd && [dict get $point corner] eq $corner} {
            return $point
        }
    }
    error "no point $k $vdd $corner"
}

set spec   [swadt::spec::read [case spec_ref.spec]]
set leaves [dict create \
    pmos [swadt::leaves::read [file join $root cells pfinger.spice]] \
    nmos [swadt::leaves::read [file join $root cells nfinger.spice]]]
set hand   [swadt::size [case spec_ref.spec] [case tab_hand.tab] $leaves [file join $scratch hand]]
set pi     [expr {acos(-1)}]
set omega  [expr {2 * $pi * 6.78e6}]

# ----------------------------------------------------------------------------
# NMOS width
# ----------------------------------------------------------------------------
# Hand estimate of "swadt TX stage: architecture" (section 4.1): I_rms = (4 3.3 / pi) / 88.27 / sqrt(2) =
# 33.7 mA, W = sqrt(1400 I_rms^2 / (2 2.2e-15 3.3^2 6.78e6)) = 2219 um and
# 0.63 ohm. The tool also counts Im(Z_EQ) in the current, about 3% less.

test sizing-1.1 {NMOS width against the hand estimate} -body {
    set current [expr {4 * 3.3 / $pi / 88.27 / sqrt(2)}]
    set width   [expr {sqrt(1400 * $current * $current / (2 * 2.2e-15 * 3.3 * 3.3 * 6.78e6))}]
    set optimum [dict get $hand nmos_optimum_um]
    list [near $width 2200 0.02] [near $optimum $width 0.05] [near [expr {1400 / $optimum}] 0.65 0.05]
} -result {ok ok ok}

test sizing-1.2 {NMOS width from the nominal current, rounded up to whole leaves} -body {
    set current [expr {[dict get [point $hand 0.12 3.3 tt] i_pk] / sqrt(2)}]
    set width   [expr {sqrt(1400 * $current * $current / (2 * 2.2e-15 * 3.3 * 3.3 * 6.78e6))}]
    set drawn   [expr {[dict get $hand nmos_fingers] * [dict get $hand nmos_finger_um]}]
    list [expr {$drawn == [dict get $hand nmos_um]}] [expr {$drawn >= $width}] \
         [expr {$drawn - $width < 2 * 400}]
} -result {1 1 1}

test sizing-1.3 {finger split: whole two-stripe leaves of the leaf width} -body {
    set result {}
    foreach device {nmos pmos} {
        lappend result [dict get $hand ${device}_finger_um] [expr {[dict get $hand ${device}_fingers] % 2}]
    }
    list {*}$result [dict get $hand nmos_l_um] [dict get $hand pmos_l_um]
} -result {400 0 400 0 0.45 0.4}

test sizing-1.4 {a design past the finger budget is refused} -body {
    set narrow [dict create pmos [swadt::leaves::read [case leaf_p100.spice]] \
                            nmos [swadt::leaves::read [case leaf_n100.spice]]]
    swadt::size [case spec_budget.spec] [case tab_hand.tab] $narrow [file join $scratch budget]
} -returnCodes error -match glob -result {NMOS: * um needs 22 fingers of 100 um, more than fingers_max = 10}

test sizing-1.5 {a leaf wider than finger_width_max is refused} -body {
    swadt::size [case spec_budget.spec] [case tab_hand.tab] $leaves [file join $scratch wide]
} -returnCodes error -result {NMOS: the leaf's 400 um stripes are wider than finger_width_max (100.0 um)}

test sizing-1.6 {a leaf drawn at another length than characterised is refused} -body {
    set long $leaves
    dict set long nmos length_um 0.5
    swadt::sizing::run $spec [swadt::chartable::read [case tab_hand.tab]] $long
} -returnCodes error -result {NMOS: the leaf is drawn at L = 0.5 um but characterised at 0.45 um}

# ----------------------------------------------------------------------------
# X_D and the transition charge
# ----------------------------------------------------------------------------
# In the hand table ff_cold at 3.3 V needs the most charge (lowest |Vtp|,
# largest capacitance): Q_need = (2 3.3 - 0.55) ((1.0 + 2.2) fF W_p +
# 0.9 fF W_n), which X_D must meet twice over with
# Q_max = 2 (4 VDD / pi) sin^2(phi) / (omega |Z_EQ|).

test sizing-2.1 {X_D meets twice the hand Q_need at its bounding point} -body {
    set need  [expr {(6.6 - 0.55) * ((1.0e-15 + 2.2e-15) * [dict get $hand pmos_um]
                                     + 0.9e-15 * [dict get $hand nmos_um])}]
    set point [point $hand 0.05 3.3 ff_cold]
    dict with point {}
    set magnitude [expr {hypot($zeq_re, $zeq_im)}]
    set charge [expr {2 * (4 * 3.3 / $pi) * pow($zeq_im / $magnitude, 2) / ($omega * $magnitude)}]
    list [dict get $hand x_d_corner] [dict get $hand x_d_vdd] [near $q_need $need 1e-9] \
         [near $charge [expr {2 * $need}] 1e-6]
} -result {ff_cold 3.3 ok ok}

test sizing-2.2 {X_D is the least that meets the charge} -body {
    set point [point $hand 0.05 3.3 ff_cold]
    set less  [expr {[dict get $point zeq_im] - 1e-3 * [dict get $hand x_d]}]
    expr {[swadt::link::qmax $omega [list [dict get $point zeq_re] $less] 3.3] < 2 * [dict get $point q_need]}
} -result 1

test sizing-2.3 {Im(Z_EQ) at k_min grows by exactly X_D} -body {
    set base [swadt::link::tank $spec 0.0]
    near [dict get [point $hand 0.05 2.5 tt] zeq_im] \
        [expr {[lindex [swadt::link::zeq $base 0.05] 1] + [dict get $hand x_d]}] 1e-6
} -result ok

test sizing-2.4 {every corner and supply meets the margin at k_min} -body {
    set short {}
    foreach point [dict get $hand points] {
        if {[dict get $point k] == 0.05 && [dict get $point ratio] < 2 * (1 - 1e-9)} {
            lappend short $point
        }
    }
    set short
} -result {}

# The bounding corner and supply are taken from two tables with unequal
# needs in opposite orders: ss_hot above ff_cold at 3.3 V in one, ff_cold
# above ss_hot at 2.5 V in the other.

test sizing-3.1 {ss_hot at 3.3 V bounds X_D} -body {
    set sizing [swadt::sizing::run $spec [swadt::chartable::read [case tab_ss_worst.tab]] $leaves]
    list [dict get $sizing x_d_corner] [dict get $sizing x_d_vdd] \
        [near [dict get [point $sizing 0.05 3.3 ss_hot] ratio] 2 1e-6]
} -result {ss_hot 3.3 ok}

test sizing-3.2 {ff_cold at 2.5 V bounds X_D} -body {
    set sizing [swadt::sizing::run $spec [swadt::chartable::read [case tab_ff_worst.tab]] $leaves]
    list [dict get $sizing x_d_corner] [dict get $sizing x_d_vdd] \
        [near [dict get [point $sizing 0.05 2.5 ff_cold] ratio] 2 1e-6]
} -result {ff_cold 2.5 ok}

# ----------------------------------------------------------------------------
# PMOS width by least loss
# ----------------------------------------------------------------------------
# Hand loss at k = 0.05, 2.5 V, ss_hot: 1/2 I_pk^2 (R_p + sin^2(phi)
# (r1 + R_p + R_n)) with R_p = 7.6 kohm um / W_p, R_n = 3.2 kohm um / W_n.

test sizing-4.1 {loss figure against the hand formula} -body {
    set point [point $hand 0.05 2.5 ss_hot]
    dict with point {}
    set pmos   [expr {7.6e3 / [dict get $hand pmos_um]}]
    set nmos   [expr {3.2e3 / [dict get $hand nmos_um]}]
    set square [expr {$zeq_im * $zeq_im / ($zeq_re * $zeq_re + $zeq_im * $zeq_im)}]
    near [dict get $hand loss_w] \
        [expr {0.5 * $i_pk * $i_pk * ($pmos + $square * ($omega * 15e-6 / 100 + $pmos + $nmos))}] 1e-6
} -result ok

# With the strong PMOS of the interior table the least loss lies inside the
# budget, so the pick must beat candidates on both sides of it.

test sizing-4.2 {picked PMOS width beats its neighbours on both sides} -body {
    set sizing [swadt::sizing::run $spec [swadt::chartable::read [case tab_interior.tab]] $leaves]
    set table  [swadt::chartable::read [case tab_interior.tab]]
    set base   [swadt::link::tank $spec 0.0]
    set count  [dict get $sizing pmos_fingers]
    set finger [dict get $sizing pmos_finger_um]
    set result {}
    foreach {trial_count trial_finger} [list [expr {$count - 2}] 400 [expr {$count + 2}] 400] {
        set trial [swadt::sizing::candidate $spec $table $base [dict get $sizing nmos_um] \
            $trial_count $trial_finger]
        lappend result [expr {[dict get $trial loss_w] > [dict get $sizing loss_w]}]
    }
    list [expr {$count > 2 && $count < 10}] {*}$result
} -result {1 1 1}

test sizing-4.3 {no PMOS width meets the charge} -body {
    set table [swadt::chartable::read [case tab_hand.tab]]
    dict for {key row} $table {
        if {[lindex $key 2] eq "nmos"} {
            dict set table $key cd_f_um 1e-12
        }
    }
    swadt::sizing::run $spec $table $leaves
} -returnCodes error -match glob -result {PMOS: no width up to 10 fingers of 400 um reaches Q_max >= 2 Q_need *}

# ----------------------------------------------------------------------------
# Characterisation table refusals
# ----------------------------------------------------------------------------
# Each refusal must stop the size command before it writes anything.

proc refused {table} {
    set out [file join $::scratch refused]
    file delete -force $out
    set code [catch {swadt::size [case spec_ref.spec] $table $::leaves $out} message]
    list $code $message [glob -nocomplain -directory $out -type f */*/*]
}

test sizing-5.1 {missing table} -body {
    refused [case tab_nonexistent.tab]
} -match glob -result [list 1 "[case tab_nonexistent.tab]: cannot open characterisation table: *" {}]

test sizing-5.2 {missing row} -body {
    refused [case tab_missing_row.tab]
} -result [list 1 "[case tab_missing_row.tab]: missing row ss_hot 2.5 pmos" {}]

test sizing-5.3 {garbled number} -body {
    refused [case tab_garbled.tab]
} -result [list 1 "[case tab_garbled.tab]:7: cg_f_um: not a positive number (2.2e-1S)" {}]

test sizing-5.4 {duplicate row} -body {
    refused [case tab_duplicate.tab]
} -result [list 1 "[case tab_duplicate.tab]:8: duplicate row tt 3.3 nmos, first on line 7" {}]

test sizing-5.5 {row at an uncharacterised supply} -body {
    refused [case tab_extra_row.tab]
} -result [list 1 "[case tab_extra_row.tab]:17: unknown supply 1.8 (rows are at 2.5 and 3.3 V)" {}]

test sizing-5.6 {row short of a column} -body {
    refused [case tab_short_row.tab]
} -result [list 1 "[case tab_short_row.tab]:16: 8 fields expected, found 7" {}]

test sizing-5.7 {negative value} -body {
    refused [case tab_negative.tab]
} -result [list 1 "[case tab_negative.tab]:11: ron_ohm_um: not a positive number (-2.2e3)" {}]

test sizing-5.8 {spec supply without a table row} -body {
    swadt::sizing::run [dict merge $spec {vdd_min 2.7}] [swadt::chartable::read [case tab_hand.tab]] $leaves
} -returnCodes error -result {no characterisation at 2.7 V (the table holds 2.5 and 3.3 V)}

# ----------------------------------------------------------------------------
# Written files and the command
# ----------------------------------------------------------------------------

test sizing-6.1 {sizing dict file reads back to the same dict} -body {
    set path [file join $scratch hand build sizing spec_ref.tcl]
    set channel [open $path r]
    set first [gets $channel]
    close $channel
    set sizing {}
    source $path
    set differ {}
    dict for {key value} $hand {
        if {![dict exists $sizing $key] || [llength [dict get $sizing $key]] != [llength $value]} {
            lappend differ $key
            continue
        }
        foreach written [dict get $sizing $key] held $value {
            if {$written ne $held} {
                lappend differ $key
                break
            }
        }
    }
    list $first [expr {[lsort [dict keys $sizing]] eq [lsort [dict keys $hand]]}] $differ
} -result {{# spec_ref.tcl   generated sizing dict, do not edit} 1 {}}

test sizing-6.2 {bench parameters} -body {
    set channel [open [file join $scratch hand build bench params.sp] r]
    set text [read $channel]
    close $channel
    set names {}
    foreach {line name value} [regexp -all -inline -line {^\.param (\S+)\s+= (\S+)$} $text] {
        lappend names $name
        dict set values $name $value
    }
    list $names [near [dict get $values rrect_nom] [dict get $hand rrect_nom] 1e-5] \
        [near [dict get $values n_width] [expr {[dict get $hand nmos_um] * 1e-6}] 1e-9]
} -result {{freq l1 l2 r1 r2 c1 c2 ca rrect_nom knom tdead n_fingers n_finger_w n_width n_length p_fingers p_finger_w p_width p_length} ok ok}

# ----------------------------------------------------------------------------
# Bench deadtime
# ----------------------------------------------------------------------------
# Hand check at k_nom, 3.3 V, tt: the drain swing takes Q_need / (I_pk
# sin(phi)), the current reverses phi / omega after the transition centre.

test sizing-7.1 {bench deadtime against the hand window} -body {
    set point [point $hand 0.12 3.3 tt]
    set phi   [expr {atan2([dict get $point zeq_im], [dict get $point zeq_re])}]
    set swing [expr {[dict get $point q_need] / ([dict get $point i_pk] * sin($phi))}]
    set late  [expr {$swing / 2 + $phi / $omega}]
    lassign [dict get $hand tdead_window] early latest
    list [near $early $swing 1e-6] [near $latest $late 1e-6] \
        [near [dict get $hand tdead] $late 1e-6] \
        [expr {[dict get $hand tdead] > 3e-9 && [dict get $hand tdead] < 15e-9}]
} -result {ok ok ok 1}

test sizing-7.2 {no deadtime window when the drain swings too slowly} -body {
    set tank [swadt::link::tank $spec 0.0]
    set table [swadt::chartable::read [case tab_hand.tab]]
    swadt::sizing::deadtime $spec $table $tank 40000 2400
} -returnCodes error -match glob -result {no deadtime window at k_nom: *}

test sizing-6.3 {size command refuses a bad spec with a non-zero exit} -body {
    set name [file join $root build sizing spec_range.tcl]
    file delete $name
    set code [catch {exec tclsh [file join $root swadt swadt.tcl] size [case spec_range.spec]} message]
    list $code [string match "*spec_range.spec:14: k_max: 0.95 outside 0.01..0.9*" $message] [file exists $name]
} -result {1 1 0}

cleanupTests
