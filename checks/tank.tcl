# ============================================================================
# tank.tcl   transition charge over the coupling range from ngspice
# ============================================================================
# usage: tclsh checks/tank.tcl SIZING PARAMS

namespace eval swadt::tank {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

source [file join $swadt::tank::root swadt swadt.tcl]
source [file join $swadt::tank::root checks common.tcl]
namespace eval swadt::tank {
    namespace import ::swadt::check::*
}

set swadt::tank::ngspice        ngspice
set swadt::tank::log_lines      5000

# bench parameter, sizing key
set swadt::tank::pairing {
    l1         l1
    l2         l2
    r1         r1
    r2         r2
    c1         c1
    c2         c2
    ca         ca
    rrect_nom  rrect_nom
}

# ----------------------------------------------------------------------------
# Sizing dict and bench parameters
# ----------------------------------------------------------------------------
proc swadt::tank::read_sizing {path} {
    variable pairing
    set sizing [sizing $path]
    if {![dict exists $sizing spec]} {
        error "$path: sizing is not a dict with a spec"
    }
    foreach key {frequency vdd_min vdd_max k_min k_nom k_max charge_margin} {
        if {![dict exists $sizing spec $key] || ![is_number [dict get $sizing spec $key]]} {
            error "$path: spec $key is missing or not a number"
        }
    }
    foreach key [list pmos_um nmos_um {*}[dict values $pairing]] {
        if {![dict exists $sizing $key] || ![is_number [dict get $sizing $key]]} {
            error "$path: $key is missing or not a number"
        }
    }
    if {![dict exists $sizing points]} {
        error "$path: sizing has no points"
    }
    return $sizing
}

proc swadt::tank::read_params {path} {
    set params [dict create]
    foreach line [split [text $path "bench parameters"] \n] {
        if {[regexp {^\.param\s+(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && [is_number $value]} {
            dict set params $name $value
        }
    }
    return $params
}

# Bench parameters made from another sizing would judge the wrong design.
# params.sp holds six digits, so 1e-5 is its rounding and no more.
proc swadt::tank::check_pairing {sizing params {source params}} {
    variable pairing
    set wanted [dict merge $pairing {freq frequency knom k_nom}]
    dict for {name key} $wanted {
        if {![dict exists $params $name]} {
            error "$source: no .param $name"
        }
        if {$key in {frequency k_nom}} {
            set expected [dict get $sizing spec $key]
        } else {
            set expected [dict get $sizing $key]
        }
        set value [dict get $params $name]
        if {abs($value - $expected) > 1e-5 * abs($expected)} {
            error "$source: $name = $value but the sizing has $key = $expected"
        }
    }
}

# Switch resistance of each corner and supply, {corner {vdd r_sw}}, from
# the sizing's points. Every corner and both supplies must be there, and
# repeats of one corner and supply must agree.
proc swadt::tank::resistances {sizing} {
    set table [dict create]
    foreach point [dict get $sizing points] {
        foreach key {corner vdd r_sw} {
            if {[catch {dict get $point $key} value] || ($key ne "corner" && ![is_number $value])} {
                error "sizing: a point has no usable $key"
            }
        }
        set corner [dict get $point corner]
        set vdd    [expr {double([dict get $point vdd])}]
        set r_sw   [dict get $point r_sw]
        if {[dict exists $table $corner $vdd]
                && abs([dict get $table $corner $vdd] - $r_sw) > 1e-9 * abs($r_sw)} {
            error "sizing: points at $corner $vdd V disagree on r_sw"
        }
        dict set table $corner $vdd $r_sw
    }
    foreach corner $::swadt::chartable::corners {
        foreach key {vdd_min vdd_max} {
            set vdd [expr {double([dict get $sizing spec $key])}]
            if {![dict exists $table $corner $vdd]} {
                error "sizing: no point at $corner $vdd V"
            }
        }
    }
    return $table
}

# ----------------------------------------------------------------------------
# ngspice run
# ----------------------------------------------------------------------------
# The deck includes build/bench/params.sp and benches/tank.inc from the
# folder it runs in. It runs in a scratch copy of that part of the tree, so
# that any parameter file can stand in for the built one. The log is read
# line by line and the run is stopped past log_lines.

proc swadt::tank::simulate {params} {
    variable root
    variable ngspice
    variable log_lines
    if {[auto_execok $ngspice] eq ""} {
        error "$ngspice not found"
    }
    if {![file readable $params]} {
        error "$params: cannot read bench parameters"
    }

    set scratch [file join $root build check tank_[pid]_[clock microseconds]]
    file mkdir [file join $scratch checks] [file join $scratch benches] [file join $scratch build bench]
    file copy [file join $root checks tank.sp] [file join $scratch checks]
    file copy [file join $root benches tank.inc] [file join $scratch benches]
    file copy $params [file join $scratch build bench params.sp]

    set here [pwd]
    cd $scratch
    set status [catch {open |[list $ngspice -b checks/tank.sp 2>@1] r} run]
    cd $here
    if {$status} {
        file delete -force $scratch
        error "cannot start $ngspice: $run"
    }
    set log   ""
    set lines 0
    while {[gets $run line] >= 0 && [incr lines] <= $log_lines} {
        append log $line \n
    }
    if {$lines > $log_lines} {
        catch {exec kill {*}[pid $run]}
        catch {close $run}
        file delete -force $scratch
        error "ngspice passed $log_lines lines of log"
    }
    set status [catch {close $run} message]
    file delete -force $scratch
    if {$status} {
        error "ngspice failed: [string range [string trim $log] end-600 end]"
    }
    return $log
}

# ----------------------------------------------------------------------------
# Output of the deck
# ----------------------------------------------------------------------------
# Returns {k {re im}} for the expected couplings. A line that starts with k
# or names zeq_re or zeq_im must be a whole result line, every expected
# coupling must appear exactly once, and any error line of ngspice fails.

proc swadt::tank::parse {log couplings} {
    set found  [dict create]
    set number 0
    foreach line [split $log \n] {
        incr number
        set line [string trim $line]
        if {[regexp -nocase {\merror\M} $line]} {
            error "ngspice output line $number: $line"
        }
        if {[lindex [split $line] 0] ne "k" && ![regexp {zeq_(re|im)} $line]} {
            continue
        }
        if {![regexp {^k\s+(\S+)\s+zeq_re\s+(\S+)\s+zeq_im\s+(\S+)$} $line -> k re im]
                || ![is_number $k] || ![is_number $re] || ![is_number $im]} {
            error "ngspice output line $number: cannot read '$line'"
        }
        set match ""
        foreach coupling $couplings {
            if {abs($k - $coupling) <= 1e-9} {
                set match $coupling
            }
        }
        if {$match eq ""} {
            error "ngspice output line $number: k = $k is not one of the couplings"
        }
        if {[dict exists $found $match]} {
            error "ngspice output line $number: k = $k appears twice"
        }
        dict set found $match [list [expr {double($re)}] [expr {double($im)}]]
    }
    set missing {}
    foreach coupling $couplings {
        if {![dict exists $found $coupling]} {
            lappend missing $coupling
        }
    }
    if {[llength $missing]} {
        error "ngspice output has no line for k = [join $missing {, }]"
    }
    set result [dict create]
    foreach coupling $couplings {
        dict set result $coupling [dict get $found $coupling]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Charge ratio at one coupling
# ----------------------------------------------------------------------------
# Q_max = 2 I_pk sin^2(phi) / omega with I_pk = (4 VDD / pi) / |Z_EQ + r_sw|
# and phi the phase of Z_EQ + r_sw. A capacitive load gives no transition
# charge, so it is 0 there.

proc swadt::tank::charge_max {omega zeq vdd r_sw} {
    lassign $zeq re im
    if {$im <= 0} {
        return 0.0
    }
    set re        [expr {$re + $r_sw}]
    set magnitude [expr {hypot($re, $im)}]
    set current   [expr {4 * $vdd / acos(-1) / $magnitude}]
    set sine      [expr {$im / $magnitude}]
    expr {2 * $current * $sine * $sine / $omega}
}

# Q_need at the transition current is taken with swadt's own procedures.
# Returns {ratio corner vdd q_max q_need} of the least ratio over corners
# and supplies, the first of equals.
proc swadt::tank::least_ratio {sizing charge resistances omega zeq} {
    set pmos_um [dict get $sizing pmos_um]
    set nmos_um [dict get $sizing nmos_um]
    set least   {}
    foreach corner $::swadt::chartable::corners {
        foreach key {vdd_min vdd_max} {
            set vdd   [dict get $sizing spec $key]
            set r_sw  [dict get $resistances $corner [expr {double($vdd)}]]
            set q_max [charge_max $omega $zeq $vdd $r_sw]
            if {$q_max > 0} {
                set total  [list [expr {[lindex $zeq 0] + $r_sw}] [lindex $zeq 1]]
                set i_tr   [swadt::sizing::transition_current $total $vdd]
                set q_need [swadt::sizing::charge_need $charge $corner $vdd $pmos_um $nmos_um $i_tr]
                set ratio  [expr {$q_max / $q_need}]
            } else {
                set q_need 0.0
                set ratio  0.0
            }
            if {$least eq "" || $ratio < [lindex $least 0]} {
                set least [list $ratio $corner $vdd $q_max $q_need]
            }
        }
    }
    return $least
}

# Rows {k re im ratio corner vdd} over the couplings, in order.
proc swadt::tank::evaluate {sizing charge impedances} {
    set omega       [expr {2 * acos(-1) * [dict get $sizing spec frequency]}]
    set resistances [resistances $sizing]
    set rows {}
    dict for {k zeq} $impedances {
        lassign [least_ratio $sizing $charge $resistances $omega $zeq] ratio corner vdd
        lappend rows [list $k {*}$zeq $ratio $corner $vdd]
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------
# Passes when Im(Z_EQ) > 0 and the ratio is at least the margin at every
# coupling. worst is the row of the least ratio and inductive the row of the
# least Im(Z_EQ), each the first of equals.

proc swadt::tank::judge {rows margin} {
    if {![is_number $margin] || $margin <= 0} {
        error "charge margin $margin is not a positive number"
    }
    if {[llength $rows] == 0} {
        error "no couplings to judge"
    }
    set worst      {}
    set inductive  {}
    set capacitive {}
    set short      {}
    foreach row $rows {
        if {[llength $row] != 6} {
            error "row '$row' is not {k re im ratio corner vdd}"
        }
        lassign $row k re im ratio
        foreach value [list $k $re $im $ratio] {
            if {![is_number $value]} {
                error "row '$row' holds '$value', not a number"
            }
        }
        if {$worst eq "" || $ratio < [lindex $worst 3]} {
            set worst $row
        }
        if {$inductive eq "" || $im < [lindex $inductive 2]} {
            set inductive $row
        }
        if {$im <= 0} {
            lappend capacitive $k
        }
        if {$ratio < $margin} {
            lappend short $k
        }
    }

    set reasons {}
    if {[llength $capacitive]} {
        lappend reasons [format "Im(Z_EQ) <= 0 at k = %s, least %.4g ohm at k = %s" \
            [join $capacitive {, }] [lindex $inductive 2] [lindex $inductive 0]]
    }
    if {[llength $short]} {
        lassign $worst k - - ratio corner vdd
        lappend reasons [format "Q_max / Q_need below %s at k = %s, least %.4f at k = %s (%s, %s V)" \
            $margin [join $short {, }] $ratio $k $corner $vdd]
    }
    dict create pass [expr {[llength $reasons] == 0}] reason [join $reasons "; "] \
        worst $worst inductive $inductive
}

proc swadt::tank::report {rows result} {
    set lines [list [format "%6s %10s %10s %9s  %-8s %5s" k Re(Z_EQ) Im(Z_EQ) ratio corner vdd]]
    foreach row $rows {
        lassign $row k re im ratio corner vdd
        lappend lines [format "%6s %10.4f %10.4f %9.4f  %-8s %5s" $k $re $im $ratio $corner $vdd]
    }
    lassign [dict get $result worst] k - - ratio corner vdd
    lappend lines [format "worst: Q_max / Q_need %.4f at k = %s (%s, %s V)" $ratio $k $corner $vdd]
    lassign [dict get $result inductive] k - im
    lappend lines [format "worst: Im(Z_EQ) %.4f ohm at k = %s" $im $k]
    if {[dict get $result pass]} {
        lappend lines "tank: PASS"
    } else {
        lappend lines "tank: FAIL ([dict get $result reason])"
    }
    join $lines \n
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
# Any error, expected or not, ends as a FAIL line with exit status 1.

proc swadt::tank::main {arguments} {
    variable root
    if {[llength $arguments] != 2} {
        puts "usage: tclsh checks/tank.tcl SIZING PARAMS"
        puts "tank: FAIL (two arguments expected)"
        return 1
    }
    lassign $arguments sizing_file params_file
    if {[catch {
        set sizing [read_sizing $sizing_file]
        check_pairing $sizing [read_params $params_file] $params_file
        set charge [swadt::chartable::read_charge [file join $root char qtrans.tab]]
        set zeq    [parse [simulate $params_file] [swadt::sizing::couplings [dict get $sizing spec]]]
        set rows   [evaluate $sizing $charge $zeq]
        set result [judge $rows [dict get $sizing spec charge_margin]]
    } message]} {
        puts "tank: FAIL ($message)"
        return 1
    }
    puts [report $rows $result]
    expr {[dict get $result pass] ? 0 : 1}
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [swadt::tank::main $::argv]
}
