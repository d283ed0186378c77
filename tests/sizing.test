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
set charge [swadt::chartable::read_charge [case qtrans_hand.tab]]
# The loop's hand tables: a VCDL, a pump and a detector whose gains do not
# change over the corners, so the band holds whatever the lock voltages.
set loop   [list [case vcdl_linear.tab] [case logic_hand.tab] [case pump_hand.tab] [case gpd_hand.tab]]
set hand   [swadt::size [case spec_ref.spec] [case tab_hand.tab] [case qtrans_hand.tab] $loop $leaves \
    [file join $scratch hand]]
set pi     [expr {acos(-1)}]
set omega  [expr {2 * $pi * 6.78e6}]

# ----------------------------------------------------------------------------
# NMOS width
# ----------------------------------------------------------------------------
# Hand estimate after "swadt TX stage: architecture" (sections 3.2 and 4.1),
# with Re(Z_EQ) of about 70 ohm once the power is solved with the switches in
# series: I_rms = (4 3.3 / pi) / 70 / sqrt(2) = 42.4 mA, W = sqrt(1400 I_rms^2
# / (2 2.2e-15 3.3^2 6.78e6)) = 2780 um and 0.50 ohm. The tool also counts
# Im(Z_EQ) and the switch resistance in the current.

test sizing-1.1 {NMOS width against the hand estimate} -body {
    set current [expr {4 * 3.3 / $pi / 70 / sqrt(2)}]
    set width   [expr {sqrt(1400 * $current * $current / (2 * 2.2e-15 * 3.3 * 3.3 * 6.78e6))}]
    set optimum [dict get $hand nmos_optimum_um]
    list [near $width 2780 0.01] [near $optimum $width 0.05] [near [expr {1400 / $optimum}] 0.50 0.05]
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
    swadt::size [case spec_budget.spec] [case tab_hand.tab] [case qtrans_hand.tab] $loop $narrow \
        [file join $scratch budget]
} -returnCodes error -match glob -result {NMOS: * um needs 28 fingers of 100 um, more than fingers_max = 10 (keys that change this: fingers_max, power, vdd_max)}

test sizing-1.5 {a leaf wider than finger_width_max is refused} -body {
    swadt::size [case spec_budget.spec] [case tab_hand.tab] [case qtrans_hand.tab] $loop $leaves \
        [file join $scratch wide]
} -returnCodes error -result {NMOS: the leaf's 400 um stripes are wider than finger_width_max (100.0 um) (key that changes this: finger_width_max)}

test sizing-1.6 {a leaf drawn at another length than characterised is refused} -body {
    set long $leaves
    dict set long nmos length_um 0.5
    swadt::sizing::run $spec [swadt::chartable::read [case tab_hand.tab]] $charge $long
} -returnCodes error -result {NMOS: the leaf is drawn at L = 0.5 um but characterised at 0.45 um}

# ----------------------------------------------------------------------------
# X_D and the transition charge
# ----------------------------------------------------------------------------
# The hand charge table gives q = 8 fC/um + 3.5 ns x (I_tr / W) at every
# point, so Q_need = 8 fC/um W + 3.5 ns I_tr with W = W_p + W_n. At the
# point that binds X_D the ratio to Q_max = 2 I_pk sin^2(phi) / omega must be
# exactly 2, with I_tr = I_pk sin^2(phi) / phi, I_pk and phi those of
# Z = Z_EQ + R_p + R_n + j X_D, R_p = ron_p / W_p, R_n = ron_n / W_n from the
# hand table.

set ron {
    tt      {2.5 {4.8e3 2.0e3} 3.3 {3.4e3 1.4e3}}
    ss_hot  {2.5 {7.6e3 3.2e3} 3.3 {5.2e3 2.2e3}}
    ff_cold {2.5 {3.4e3 1.4e3} 3.3 {2.5e3 1.0e3}}
}

proc hand_ratio {sizing k corner vdd {scale 1.0}} {
    set tank [swadt::link::tank $::spec [dict get $sizing x_d] [dict get $sizing rrect_nom]]
    lassign [dict get $::ron $corner $vdd] ron_p ron_n
    set wp   [dict get $sizing pmos_um]
    set wn   [dict get $sizing nmos_um]
    lassign [swadt::link::zeq $tank $k] re im
    set re   [expr {$re + $ron_p / $wp + $ron_n / $wn}]
    set phi  [expr {atan2($im, $re)}]
    set ipk  [expr {4 * $vdd / $::pi / hypot($re, $im)}]
    set itr  [expr {$ipk * sin($phi) ** 2 / $phi}]
    set need [expr {$scale * (8e-15 * ($wp + $wn) + 3.5e-9 * $itr)}]
    expr {2 * $ipk * sin($phi) ** 2 / $::omega / $need}
}

# X_D meets the margin of 2 with swadt's spare of 0.1 % on top.
set target [expr {2 * (1 + $swadt::sizing::spare)}]

test sizing-2.1 {X_D meets twice the hand Q_need where it binds} -body {
    set k      [dict get $hand x_d_k]
    set corner [dict get $hand x_d_corner]
    set vdd    [dict get $hand x_d_vdd]
    list [near [hand_ratio $hand $k $corner $vdd] $target 1e-6] \
        [expr {$k == [dict get $hand least_k] && $corner eq [dict get $hand least_corner]
               && $vdd == [dict get $hand least_vdd]}]
} -result {ok 1}

test sizing-2.2 {X_D is the least that meets the charge} -body {
    set less $hand
    dict set less x_d [expr {0.999 * [dict get $hand x_d]}]
    expr {[hand_ratio $less [dict get $hand x_d_k] [dict get $hand x_d_corner] [dict get $hand x_d_vdd]] < $target}
} -result 1

test sizing-2.3 {Im(Z_EQ) at k_min grows by exactly X_D} -body {
    set base [swadt::link::tank $spec 0.0 [dict get $hand rrect_nom]]
    near [dict get [point $hand 0.05 2.5 tt] zeq_im] \
        [expr {[lindex [swadt::link::zeq $base 0.05] 1] + [dict get $hand x_d]}] 1e-6
} -result ok

test sizing-2.4 {every coupling meets the margin and the least is the curve's least} -body {
    set short {}
    set lowest {}
    foreach entry [dict get $hand ratio_curve] {
        if {[lindex $entry 1] < 2 * (1 - 1e-6)} {
            lappend short $entry
        }
        if {$lowest eq "" || [lindex $entry 1] < [lindex $lowest 1]} {
            set lowest $entry
        }
    }
    list [llength [dict get $hand ratio_curve]] $short [expr {[lindex $lowest 0] == [dict get $hand least_k]}]
} -result {26 {} 1}

test sizing-2.5 {the 26 couplings run from k_min to k_max} -body {
    set values [swadt::sizing::couplings $spec]
    list [lindex $values 0] [lindex $values 1] [lindex $values end] [llength $values]
} -result {0.05 0.06 0.3 26}

test sizing-2.6 {the least of the curve is not at k_min} -body {
    expr {[dict get $hand least_k] > 0.05 && [dict get $hand least_k] < 0.3}
} -result 1

# The least entry is picked from unequal ratios given in both orders.

test sizing-3.1 {least entry, falling then rising} -body {
    swadt::sizing::least {{0.05 2.4 tt 3.3} {0.08 2.1 ss_hot 2.5} {0.11 2.2 ff_cold 3.3}}
} -result {0.08 2.1 ss_hot 2.5}

test sizing-3.2 {least entry, the same in the other order} -body {
    swadt::sizing::least {{0.11 2.2 ff_cold 3.3} {0.08 2.1 ss_hot 2.5} {0.05 2.4 tt 3.3}}
} -result {0.08 2.1 ss_hot 2.5}

# The binding corner and supply are taken from two charge tables with
# unequal needs in opposite orders: ss_hot 2.5 V 1.3 times and ff_cold 3.3 V
# 1.1 times the rest in one, ff_cold 3.3 V 1.6 times and ss_hot 2.5 V 1.1
# times in the other. The weaker ss_hot switches already favour ss_hot, so
# ff_cold needs the larger factor to bind.

test sizing-3.3 {ss_hot at 2.5 V binds X_D} -body {
    set sizing [swadt::sizing::run $spec [swadt::chartable::read [case tab_hand.tab]] \
        [swadt::chartable::read_charge [case qtrans_ss_worst.tab]] $leaves]
    list [dict get $sizing x_d_corner] [dict get $sizing x_d_vdd] \
        [near [hand_ratio $sizing [dict get $sizing x_d_k] ss_hot 2.5 1.3] $target 1e-6]
} -result {ss_hot 2.5 ok}

test sizing-3.4 {ff_cold at 3.3 V binds X_D} -body {
    set sizing [swadt::sizing::run $spec [swadt::chartable::read [case tab_hand.tab]] \
        [swadt::chartable::read_charge [case qtrans_ff_worst.tab]] $leaves]
    list [dict get $sizing x_d_corner] [dict get $sizing x_d_vdd] \
        [near [hand_ratio $sizing [dict get $sizing x_d_k] ff_cold 3.3 1.6] $target 1e-6]
} -result {ff_cold 3.3 ok}

# ----------------------------------------------------------------------------
# PMOS width by least loss
# ----------------------------------------------------------------------------
# Hand loss at k = 0.05, 2.5 V, ss_hot: 1/2 I_pk^2 (R_p + sin^2(phi)
# (r1 + R_p + R_n)) with R_p = 7.6 kohm um / W_p, R_n = 3.2 kohm um / W_n,
# and I_pk and phi those of Z_EQ + R_p + R_n.

test sizing-4.1 {loss figure against the hand formula} -body {
    set point [point $hand 0.05 2.5 ss_hot]
    dict with point {}
    set pmos   [expr {7.6e3 / [dict get $hand pmos_um]}]
    set nmos   [expr {3.2e3 / [dict get $hand nmos_um]}]
    set re     [expr {$zeq_re + $pmos + $nmos}]
    set square [expr {$zeq_im * $zeq_im / ($re * $re + $zeq_im * $zeq_im)}]
    near [dict get $hand loss_w] \
        [expr {0.5 * $i_pk * $i_pk * ($pmos + $square * ($omega * 15e-6 / 100 + $pmos + $nmos))}] 1e-6
} -result ok

# With the strong PMOS of the interior table the least loss lies inside the
# budget, so the pick must beat candidates on both sides of it.

test sizing-4.2 {picked PMOS width beats its neighbours on both sides} -body {
    set sizing [swadt::sizing::run $spec [swadt::chartable::read [case tab_interior.tab]] $charge $leaves]
    set table  [swadt::chartable::read [case tab_interior.tab]]
    set base   [swadt::link::tank $spec 0.0 [dict get $sizing rrect_nom]]
    set count  [dict get $sizing pmos_fingers]
    set finger [dict get $sizing pmos_finger_um]
    set result {}
    foreach {trial_count trial_finger} [list [expr {$count - 2}] 400 [expr {$count + 2}] 400] {
        set trial [swadt::sizing::candidate $spec $table $charge $base [dict get $sizing nmos_um] \
            $trial_count $trial_finger]
        lappend result [expr {[dict get $trial loss_w] > [dict get $sizing loss_w]}]
    }
    list [expr {$count > 2 && $count < 10}] {*}$result
} -result {1 1 1}

test sizing-4.3 {no PMOS width meets the charge} -body {
    set heavy $charge
    dict for {corner rows} [dict get $charge rows] {
        dict for {vdd shares} $rows {
            dict for {share densities} $shares {
                dict for {density q} $densities {
                    dict set heavy rows $corner $vdd $share $density [expr {100 * $q}]
                }
            }
        }
    }
    swadt::sizing::run $spec [swadt::chartable::read [case tab_hand.tab]] $heavy $leaves
} -returnCodes error -match glob -result {PMOS: no width up to 10 fingers of 400 um reaches Q_max >= 2 Q_need *}

# ----------------------------------------------------------------------------
# Characterisation table refusals
# ----------------------------------------------------------------------------
# Each refusal must stop the size command before it writes anything.

proc refused {table} {
    set out [file join $::scratch refused]
    file delete -force $out
    set code [catch {swadt::size [case spec_ref.spec] $table [case qtrans_hand.tab] $::loop $::leaves \
        $out} message]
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
    swadt::sizing::run [dict merge $spec {vdd_min 2.7}] [swadt::chartable::read [case tab_hand.tab]] $charge $leaves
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
} -result {{freq l1 l2 r1 r2 c1 c2 ca rrect_nom knom tdead n_fingers n_finger_w n_width n_length p_fingers p_finger_w p_width p_length cf ptemp} ok ok}

# ----------------------------------------------------------------------------
# Bench deadtime
# ----------------------------------------------------------------------------
# Hand check at k_nom, 3.3 V, tt: the drain swing takes Q_need / I_tr, the
# current reverses phi / omega after the transition centre, phi is the phase
# of Z_EQ with the switches in series, and the bench takes the middle.

test sizing-7.1 {bench deadtime against the hand window} -body {
    set point [point $hand 0.12 3.3 tt]
    set phi   [expr {atan2([dict get $point zeq_im], [dict get $point zeq_re] + [dict get $point r_sw])}]
    set swing [expr {[dict get $point q_need] / [dict get $point i_tr]}]
    set late  [expr {$swing / 2 + $phi / $omega}]
    lassign [dict get $hand tdead_window] early latest
    list [near $early $swing 1e-6] [near $latest $late 1e-6] \
        [near [dict get $hand tdead] [expr {($swing + $late) / 2}] 1e-6] \
        [expr {[dict get $hand tdead] > 3e-9 && [dict get $hand tdead] < 15e-9}]
} -result {ok ok ok 1}

test sizing-7.2 {no deadtime window when the drain swings too slowly} -body {
    set tank  [swadt::link::tank $spec 0.0 65.78]
    set table [swadt::chartable::read [case tab_hand.tab]]
    set slow  $charge
    foreach share [dict get $charge shares] {
        foreach density [dict get $charge densities] {
            dict set slow rows tt 3.3 $share $density \
                [expr {20 * [dict get $charge rows tt 3.3 $share $density]}]
        }
    }
    swadt::sizing::deadtime $spec $table $slow $tank 4000 2400
} -returnCodes error -match glob -result {no deadtime window at k_nom: *}

test sizing-6.3 {size command refuses a bad spec with a non-zero exit} -body {
    set name [file join $root build sizing spec_range.tcl]
    file delete $name
    set code [catch {exec tclsh [file join $root swadt swadt.tcl] size [case spec_range.spec]} message]
    list $code [string match "*spec_range.spec:14: k_max: 0.95 outside 0.01..0.9*" $message] [file exists $name]
} -result {1 1 0}

# ----------------------------------------------------------------------------
# Finger budget flag
# ----------------------------------------------------------------------------

test sizing-8.1 {a switch on its finger budget is flagged} -body {
    swadt::report::budget_flags {spec {fingers_max 10} pmos_fingers 10 nmos_fingers 9}
} -result {{PMOS sits on its finger budget: 10 fingers of fingers_max = 10}}

test sizing-8.2 {one finger below the budget is not flagged} -body {
    swadt::report::budget_flags {spec {fingers_max 10} pmos_fingers 9 nmos_fingers 8}
} -result {}

test sizing-8.3 {both switches on the budget, NMOS first in the dict} -body {
    swadt::report::budget_flags {nmos_fingers 10 spec {fingers_max 10} pmos_fingers 10}
} -result {{PMOS sits on its finger budget: 10 fingers of fingers_max = 10} {NMOS sits on its finger budget: 10 fingers of fingers_max = 10}}

test sizing-8.4 {the report of the hand sizing carries the flag and its tables} -body {
    set path [file join $scratch hand build sizing spec_ref.md]
    set channel [open $path]
    set text [read $channel]
    close $channel
    list [regexp {\*\*Flag:\*\* PMOS sits on its finger budget} $text] \
        [regexp -all -line {^## } $text] [regexp {\| 0\.05 \| } $text]
} -result {1 6 1}

file delete -force $scratch
cleanupTests
