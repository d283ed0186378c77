# ============================================================================
# preset.test   tank preset against ngspice, selection and refusals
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

proc preset {sizing corner k vdd} {
    foreach preset [dict get $sizing presets] {
        if {[dict get $preset corner] eq $corner && [dict get $preset k] == $k
                && [dict get $preset vdd] == $vdd} {
            return $preset
        }
    }
    error "no preset $corner $k $vdd"
}

# Runs a deck of tests/cases in a scratch folder with the given files
# written beside it, and returns the figures that it prints.
proc ngspice_figures {deck files} {
    set scratch [makeDirectory ngspice_[file rootname $deck]]
    file copy -force [case $deck] [file join $::root benches tank.inc] $scratch
    dict for {name text} $files {
        set channel [open [file join $scratch $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    set here [pwd]
    cd $scratch
    set status [catch {exec ngspice -b $deck 2>@1} log]
    cd $here
    removeDirectory ngspice_[file rootname $deck]
    if {$status} {
        error "ngspice failed on $deck:\n$log"
    }
    set figures [dict create]
    foreach {line name value} [regexp -all -inline -line {^(\w+)\s+=\s+(\S+)} $log] {
        dict set figures $name $value
    }
    return $figures
}

set spec   [swadt::spec::read [case spec_ref.spec]]
set leaves [dict create \
    pmos [swadt::leaves::read [file join $root cells pfinger.spice]] \
    nmos [swadt::leaves::read [file join $root cells nfinger.spice]]]
set sizing [swadt::sizing::run $spec [swadt::chartable::read [case tab_hand.tab]] \
    [swadt::chartable::read_charge [case qtrans_hand.tab]] $leaves]
set tank   [swadt::link::tank $spec [dict get $sizing x_d] [dict get $sizing rrect_nom]]

# ----------------------------------------------------------------------------
# Preset against a run from rest
# ----------------------------------------------------------------------------
# The ideal-switch bridge of the preset is run from rest for 100 cycles in
# ngspice with the same switch resistance and ramp. At k_min the slower tank
# mode decays in about 10 cycles, so cycle 100 is the steady state.

proc from_rest {corner k vdd} {
    set preset [preset $::sizing $corner $k $vdd]
    set text ".param freq = [dict get $::spec frequency]\n"
    foreach name {l1 l2 r1 r2 c1 c2 ca rrect_nom} {
        append text [format ".param %s = %.12g\n" $name [dict get $::tank $name]]
    }
    append text ".param knom = [dict get $::tank k_nom]\n.param vdd = $vdd\n.param k = $k\n"
    append text [format ".param rsw = %.12g\n.param tswing = %.12g\n.param cycles = 100\n" \
        [dict get $preset r_sw] [dict get $preset t_swing]]
    foreach name {il1_0 il2_0 vc1_0 vc2_0 vca_0} {
        append text ".param $name = 0\n"
    }
    list $preset [ngspice_figures preset_tank.sp [dict create point.sp $text]]
}

test preset-1.1 {tank current amplitude and phase at tt, k_min, 3.3 V} -body {
    lassign [from_rest tt 0.05 3.3] preset figures
    set phase [expr {atan2([dict get $figures i1_im], [dict get $figures i1_re]) * 180 / acos(-1)}]
    list [near [dict get $preset i1_pk] [dict get $figures i1_pk] 0.02] \
        [expr {abs($phase - [dict get $preset i1_deg]) <= 1.0 ? "ok" : "$phase deg"}]
} -result {ok ok}

test preset-1.2 {element states at the clock edge at tt, k_min, 2.5 V} -body {
    lassign [from_rest tt 0.05 2.5] preset figures
    set result {}
    foreach name {il1 il2 vc1 vc2 vca} {
        set swing [expr {([dict get $figures ${name}_top] - [dict get $figures ${name}_bottom]) / 2}]
        set error [expr {abs([dict get $preset $name] - [dict get $figures ${name}_end])}]
        lappend result [expr {$error <= 0.02 * $swing ? "ok" : "$name off by $error of $swing"}]
    }
    set result
} -result {ok ok ok ok ok}

# ----------------------------------------------------------------------------
# Selection in the bench
# ----------------------------------------------------------------------------
# ngspice evaluates the written selection at a listed point and at points
# that swadt did not compute, which must give preset_ok = 0. ngspice echoes
# six digits, so a selected value is compared to 1e-4.

proc selected {temp vdd k} {
    set params [file join [temporaryDirectory] params_select.sp]
    set sizing [dict merge $::sizing {loop_cf 2e-12 lock_points {}}]
    swadt::write_params $params $sizing spec_ref.spec
    set channel [open $params]
    set text [read $channel]
    close $channel
    file delete $params
    ngspice_figures preset_select.sp [dict create params.sp $text \
        point.sp ".temp $temp\n.param vdd = $vdd\n.param k = $k\n"]
}

test preset-2.1 {a listed point selects its own values} -body {
    set preset  [preset $sizing ss_hot 0.05 2.5]
    set figures [selected 125 2.5 0.05]
    list [dict get $figures preset_ok] [near [dict get $figures il1_0] [dict get $preset il1] 1e-4] \
        [near [dict get $figures vca_0] [dict get $preset vca] 1e-4] \
        [near [dict get $figures tdead_pt] [dict get $preset tdead] 1e-4]
} -result {1 ok ok ok}

test preset-2.2 {ff_cold and ss_hot at the same point differ} -body {
    expr {[dict get [selected -40 2.5 0.05] il1_0] != [dict get [selected 125 2.5 0.05] il1_0]}
} -result 1

test preset-2.3 {an uncomputed coupling, supply or temperature selects no preset} -body {
    list [dict get [selected 27 3.3 0.205] preset_ok] [dict get [selected 27 3.0 0.05] preset_ok] \
        [dict get [selected 60 3.3 0.05] preset_ok]
} -result {0 0 0}

test preset-2.4 {a coupling of the charge rule between the bench couplings selects its own values} -body {
    set preset  [preset $sizing ss_hot 0.07 2.5]
    set figures [selected 125 2.5 0.07]
    list [dict get $figures preset_ok] [near [dict get $figures il1_0] [dict get $preset il1] 1e-4] \
        [near [dict get $figures tdead_pt] [dict get $preset tdead] 1e-4]
} -result {1 ok ok}

# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

test preset-3.1 {a tank without C1} -body {
    swadt::preset::state [dict remove $tank c1] 0.05 3.3 1.0 3e-9
} -returnCodes error -result {preset: tank value c1 is missing or not a positive number}

test preset-3.2 {a garbled supply} -body {
    swadt::preset::state $tank 0.05 3.3x 1.0 3e-9
} -returnCodes error -result {preset: vdd is not a number (3.3x)}

test preset-3.3 {a garbled tank value} -body {
    swadt::preset::state [dict replace $tank ca 6.4e-11F] 0.05 3.3 1.0 3e-9
} -returnCodes error -result {preset: tank value ca is missing or not a positive number}

test preset-3.4 {a ramp as long as half a period} -body {
    swadt::preset::state $tank 0.05 3.3 1.0 74e-9
} -returnCodes error -match glob -result {preset: t_swing 7.4e-08 s is not shorter than half a period}

test preset-3.5 {a point without its value} -body {
    swadt::preset::select [list {temp 27 vdd 3.3 k 0.05 il1 0.1} {temp 27 vdd 2.5 k 0.05}] il1 0
} -returnCodes error -result {preset: point 2 has no number for il1}

cleanupTests
