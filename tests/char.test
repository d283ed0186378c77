# -----------------------------------------------------------------------------
# char.test   switch characterisation parser, table and checks
# -----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char run.tcl]

# helpers
proc case {name} {
    set channel [open [file join $::root tests cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc table {} {
    set channel [open [file join $::root char mos_hv.tab]]
    set text [read $channel]
    close $channel
    set rows [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string match #* $line]} {
            continue
        }
        if {[llength $line] != 8} {
            error "garbled table row: $line"
        }
        lassign $line corner vdd device length ron cg cd vth
        set key [list $corner $vdd $device]
        if {[dict exists $rows $key]} {
            error "repeated table row: $key"
        }
        dict set rows $key [dict create l_um $length ron_ohm_um $ron \
            cg_f_um $cg cd_f_um $cd vth_v $vth]
    }
    return $rows
}

proc figure {corner vdd device name} {
    return [dict get [table] [list $corner $vdd $device] $name]
}

# Second measures at tt, 3.3 V, one ngspice run shared by the tests below.
proc second {name} {
    global second_values
    if {![info exists second_values]} {
        set deck   mos_hv_check.sp
        set folder [file join $::root build char check_tt_3.3]
        set params [list nmos_vth [figure tt 3.3 nmos vth_v] \
                         pmos_vth [figure tt 3.3 pmos vth_v]]
        char::prepare $folder $deck tt 3.3 $params
        set names {}
        foreach device {nmos pmos} {
            lappend names ${device}_id_at_vth_ratio ${device}_ron_slope_ohm_um \
                ${device}_cd_ac_f_um
        }
        set second_values [char::parse [char::simulate $folder $deck] $names 27]
    }
    return [dict get $second_values $name]
}

proc within {value low high} {
    return [expr {$value >= $low && $value <= $high}]
}

# -----------------------------------------------------------------------------
# Log parser
# -----------------------------------------------------------------------------

test char-parse-1 {a complete tt 3.3 V log gives every figure} -body {
    set values [char::parse [case char_tt_3.3.out] [char::names] 27]
    list [dict size $values] [dict get $values nmos_ron_ohm_um] \
        [dict get $values pmos_vth_v]
} -result {10 1419.38 0.635074}

test char-parse-2 {a log without a figure is refused} -body {
    char::parse [case char_missing.out] [char::names] 27
} -returnCodes error -match glob -result {figure nmos_cd_f_um missing*}

# The aborted log is a real run of the deck with its tolerances tightened
# until the transient stopped. ngspice still printed every figure and exited 0.
test char-parse-3 {a log with an ngspice error is refused} -body {
    char::parse [case char_aborted.out] [char::names] 27
} -returnCodes error -match glob -result {ngspice error at log line *Timestep too small*}

test char-parse-4 {a garbled value is refused} -body {
    set text [string map {{nmos_vth_v = 0.617485} {nmos_vth_v = 0.61x485}} \
        [case char_tt_3.3.out]]
    char::parse $text [char::names] 27
} -returnCodes error -result {figure nmos_vth_v is not a number: 0.61x485}

test char-parse-5 {a value that is not finite is refused} -body {
    set text [string map {{pmos_cg_f_um = 1.75418E-15} {pmos_cg_f_um = nan}} \
        [case char_tt_3.3.out]]
    char::parse $text [char::names] 27
} -returnCodes error -result {figure pmos_cg_f_um is not a number: nan}

test char-parse-6 {a zero figure is refused} -body {
    set text [string map {{pmos_cd_f_um = 3.66036E-16} {pmos_cd_f_um = 0}} \
        [case char_tt_3.3.out]]
    char::parse $text [char::names] 27
} -returnCodes error -result {figure pmos_cd_f_um is not positive: 0}

test char-parse-7 {a negative figure from a swapped sense is refused} -body {
    set text [string map {{nmos_ron_ohm_um = 1419.38} {nmos_ron_ohm_um = -1419.38}} \
        [case char_tt_3.3.out]]
    char::parse $text [char::names] 27
} -returnCodes error -result {figure nmos_ron_ohm_um is not positive: -1419.38}

test char-parse-8 {a repeated figure is refused} -body {
    char::parse "[case char_tt_3.3.out]\nnmos_l_um = 0.45\n" [char::names] 27
} -returnCodes error -match glob -result {figure nmos_l_um repeated*}

test char-parse-9 {a log at another temperature is refused} -body {
    char::parse [case char_tt_3.3.out] [char::names] 125
} -returnCodes error -result {analysis at 27.000000 C, expected 125 C}

test char-parse-10 {an empty log is refused} -body {
    char::parse "" [char::names] 27
} -returnCodes error -result {no analysis in the log}

test char-corner-1 {an unknown corner is refused} -body {
    char::corner nokit
} -returnCodes error -result {unknown corner nokit}

# -----------------------------------------------------------------------------
# Committed table
# -----------------------------------------------------------------------------

test char-table-1 {the table says it is generated and by what} -body {
    set channel [open [file join $root char mos_hv.tab]]
    set head [read $channel 1000]
    close $channel
    list [string match "*Generated by char/run.tcl from char/mos_hv.sp*" $head] \
        [string match "*\n# corner   vdd   device  l_um   ron_ohm_um  cg_f_um    cd_f_um    vth_v\n*" $head]
} -result {1 1}

test char-table-2 {the table holds the 12 rows with numeric figures} -body {
    set rows [table]
    set missing {}
    foreach corner {tt ss_hot ff_cold} {
        foreach vdd {2.5 3.3} {
            foreach device {nmos pmos} {
                set key [list $corner $vdd $device]
                if {![dict exists $rows $key]} {
                    lappend missing $key
                    continue
                }
                dict for {name value} [dict get $rows $key] {
                    if {![string is double -strict $value] || $value <= 0} {
                        lappend missing "$key $name"
                    }
                }
            }
        }
    }
    list [dict size $rows] $missing
} -result {12 {}}

test char-table-3 {drawn lengths are the sg13_hv minimums} -body {
    list [figure tt 3.3 nmos l_um] [figure tt 3.3 pmos l_um]
} -result {0.45 0.4}

# Hand figure for the gate: Cox (L + 2 Lov) from the tt nmos model card,
# tox = 7.4256 nm, eps_r = 3.9, Lov = 63.866 nm, L = 0.45 um, which is
# 4.650 fF/um2 * 0.5777 um = 2.686 fF/um. Charging from 0 V also passes through
# depletion, where the gate sees less than Cox, so the measured Qg/vdd sits
# below it. Accepted: 0.6 to 1.1 times the hand figure.
test char-check-1 {tt 3.3 V nmos cg_f_um is near Cox (L + 2 Lov)} -body {
    set cox  [expr {3.9 * 8.854e-12 / 7.4256e-9}]
    set hand [expr {$cox * (0.45e-6 + 2 * 63.866e-9) * 1e-6}]
    set ratio [expr {[figure tt 3.3 nmos cg_f_um] / $hand}]
    within $ratio 0.6 1.1
} -result 1

# The kit's text holds no mobility figure to compute ron by hand, so the
# table value (chord at 0.1 V) is set against the incremental resistance
# dI/dV between 0.09 V and 0.11 V from a dc drain sweep. Triode curvature
# makes the slope a few percent larger. Accepted: 0.95 to 1.15.
test char-check-2 {tt 3.3 V ron agrees with the dc slope} -body {
    list [within [expr {[second nmos_ron_slope_ohm_um] / [figure tt 3.3 nmos ron_ohm_um]}] 0.95 1.15] \
         [within [expr {[second pmos_ron_slope_ohm_um] / [figure tt 3.3 pmos ron_ohm_um]}] 0.95 1.15]
} -result {1 1}

# Drain charge against the trapezoidal integral of the ac drain capacitance
# over 21 bias points from 0 V to vdd. Accepted: within 3 percent.
test char-check-3 {tt 3.3 V cd agrees with the integrated ac capacitance} -body {
    list [within [expr {[second nmos_cd_ac_f_um] / [figure tt 3.3 nmos cd_f_um]}] 0.97 1.03] \
         [within [expr {[second pmos_cd_ac_f_um] / [figure tt 3.3 pmos cd_f_um]}] 0.97 1.03]
} -result {1 1}

# Drain current with the gate at the table threshold, Vds = 0.1 V.
# Accepted: within 5 percent of 100 nA W/L.
test char-check-4 {tt 3.3 V drain current at the table vth is 100 nA W/L} -body {
    list [within [second nmos_id_at_vth_ratio] 0.95 1.05] \
         [within [second pmos_id_at_vth_ratio] 0.95 1.05]
} -result {1 1}

# -----------------------------------------------------------------------------
# Controller sets
# -----------------------------------------------------------------------------
# The logs are real runs of char/vcdl.sp and char/logic.sp at tt, 3.3 V.

test char-vcdl-1 {a complete VCDL log gives the curve up to its end} -setup {
    char::use vcdl
} -body {
    set values [char::figures [case vcdl_tt_3.3.out] 27]
    list [dict size $values] [dict get $values vcdl_past_v] [dict get $values vcdl_ns_0] \
        [dict get $values vcdl_ns_32]
} -cleanup {
    char::use mos_hv
} -result {35 1.65 35.3352 72.6544}

test char-vcdl-2 {a VCDL log without a point of its curve is refused} -setup {
    char::use vcdl
} -body {
    char::figures [string map {"vcdl_ns_12 = 35.6288\n" ""} [case vcdl_tt_3.3.out]] 27
} -cleanup {
    char::use mos_hv
} -returnCodes error -result {figure vcdl_ns_12 missing from the log}

test char-vcdl-3 {a garbled VCDL delay is refused} -setup {
    char::use vcdl
} -body {
    char::figures [string map {{vcdl_ns_19 = 41.0845} {vcdl_ns_19 = 4l.0845}} [case vcdl_tt_3.3.out]] 27
} -cleanup {
    char::use mos_hv
} -returnCodes error -result {figure vcdl_ns_19 is not a number: 4l.0845}

test char-vcdl-4 {a VCDL log that stops before its end is refused} -setup {
    char::use vcdl
} -body {
    set text [case vcdl_tt_3.3.out]
    char::figures [string range $text 0 [string first "vcdl_past_v" $text]-1] 27
} -cleanup {
    char::use mos_hv
} -returnCodes error -result {figure vcdl_past_v missing from the log}

test char-vcdl-5 {a VCDL point past the end of the curve is refused} -setup {
    char::use vcdl
} -body {
    char::figures "[case vcdl_tt_3.3.out]\nvcdl_ns_33 = 77.1\n" 27
} -cleanup {
    char::use mos_hv
} -returnCodes error -result {figure vcdl_ns_33 lies past vcdl_past_v = 1.65}

test char-vcdl-6 {an end off the grid is refused} -setup {
    char::use vcdl
} -body {
    char::figures [string map {{vcdl_past_v = 1.65} {vcdl_past_v = 1.63}} [case vcdl_tt_3.3.out]] 27
} -cleanup {
    char::use mos_hv
} -returnCodes error -result {figure vcdl_past_v is not on the grid of 0.05 V: 1.63}

test char-logic-1 {a complete logic log gives every figure} -setup {
    char::use logic
} -body {
    set values [char::figures [case logic_tt_3.3.out] 27]
    list [dict size $values] [dict get $values pump_up_ua] [dict get $values pump_bottom_v] \
        [dict get $values ckb_ns] [dict get $values sense_ns]
} -cleanup {
    char::use mos_hv
} -result {8 9.41385 0.401662 0.21388 3.07163}

test char-logic-2 {a logic log without the sense delay is refused} -setup {
    char::use logic
} -body {
    char::figures [string map {"sense_ns = 3.07163\n" ""} [case logic_tt_3.3.out]] 27
} -cleanup {
    char::use mos_hv
} -returnCodes error -result {figure sense_ns missing from the log}

test char-logic-3 {a garbled pump current is refused} -setup {
    char::use logic
} -body {
    char::figures [string map {{pump_dn_ua = 9.36811} {pump_dn_ua = 9.3681l}} [case logic_tt_3.3.out]] 27
} -cleanup {
    char::use mos_hv
} -returnCodes error -result {figure pump_dn_ua is not a number: 9.3681l}

test char-logic-4 {a logic log with a failed measure is refused} -setup {
    char::use logic
} -body {
    char::figures [string map {"sense_ns = 3.07163\n" \
        "Error: measure  a_rise  when(WHEN) : out of interval\nsense_ns = 3.07163\n"} \
        [case logic_tt_3.3.out]] 27
} -cleanup {
    char::use mos_hv
} -returnCodes error -match glob -result {ngspice error at log line *Error: measure*}

# pump_tt_3.3.out is a run of char/pump.sp at tt, 3.3 V.
test char-pump-1 {a complete pump log gives both currents at every control voltage} -setup {
    char::use pump
} -body {
    set values [char::figures [case pump_tt_3.3.out] 27]
    list [dict size $values] [dict get $values pump_step_v] [dict get $values pump_up_ua_5] \
        [dict get $values pump_dn_ua_20]
} -cleanup {
    char::use mos_hv
} -result {43 0.1 16.6191 2.92643}

test char-pump-2 {a pump log without one current is refused} -setup {
    char::use pump
} -body {
    char::figures [string map {"pump_dn_ua_20 = 2.92643\n" ""} [case pump_tt_3.3.out]] 27
} -cleanup {
    char::use mos_hv
} -returnCodes error -result {figure pump_dn_ua_20 missing from the log}

test char-pump-3 {a garbled pump current is refused} -setup {
    char::use pump
} -body {
    char::figures [string map {{pump_up_ua_5 = 16.6191} {pump_up_ua_5 = 16.6l91}} [case pump_tt_3.3.out]] 27
} -cleanup {
    char::use mos_hv
} -returnCodes error -result {figure pump_up_ua_5 is not a number: 16.6l91}

test char-pump-4 {a pump table is written only on the grid it names} -setup {
    char::use pump
    set values [char::figures [case pump_tt_3.3.out] 27]
    set results [dict create]
    foreach corner {tt ss_hot ff_cold} {
        foreach vdd {2.5 3.3} {
            dict set results $corner $vdd $values
        }
    }
    set path [makeFile {} pump_written.tab]
} -body {
    char::write_pump $path $results
    set channel [open $path]
    set rows [llength [lsearch -all -regexp [split [read $channel] \n] {^  tt\s+3.3\s}]]
    close $channel
    dict set results ff_cold 3.3 pump_step_v 0.2
    list $rows [catch {char::write_pump $path $results} message] $message
} -cleanup {
    removeFile pump_written.tab
    char::use mos_hv
} -result {21 1 {pump ff_cold 3.3 V: step 0.2 V, not 0.1 V}}

test char-set-1 {a controller run folder holds the study's circuit and the passive corners} -setup {
    char::use vcdl
    set folder [makeDirectory char_vcdl_ss_hot]
} -body {
    char::prepare $folder vcdl.sp ss_hot 2.5
    set channel [open [file join $folder corner.sp]]
    set corner [read $channel]
    close $channel
    list [lsort [glob -tails -directory $folder *]] \
        [regexp -all -line {^\.lib \S+/cornerMOShv\.lib mos_ss$} $corner] \
        [regexp -all -line {^\.lib \S+/cornerRES\.lib res_wcs$} $corner] \
        [regexp -all -line {^\.lib \S+/cornerCAP\.lib cap_wcs$} $corner] \
        [regexp -all -line {^\.temp 125$} $corner]
} -cleanup {
    removeDirectory char_vcdl_ss_hot
    char::use mos_hv
} -result {{corner.sp ctrl.spice ctrl_params.sp vcdl.sp} 1 1 1 1}

test char-table-4 {the controller tables say they are generated and hold every corner} -body {
    set result {}
    foreach {name rows} {vcdl past logic 0} {
        set channel [open [file join $root char $name.tab]]
        set text [read $channel]
        close $channel
        set found {}
        foreach corner {tt ss_hot ff_cold} {
            foreach vdd {2.5 3.3} {
                set pattern "^  $corner +$vdd +"
                if {$rows eq "past"} {
                    append pattern {[0-9.]+ +past$}
                }
                lappend found [regexp -all -line $pattern $text]
            }
        }
        lappend result [string match "*Generated by char/run.tcl from char/$name.sp*" $text] $found
    }
    set result
} -result {1 {1 1 1 1 1 1} 1 {1 1 1 1 1 1}}

cleanupTests
