# ============================================================================
# ground.test   wiring counts and source-to-pin resistance of a netlist
# ============================================================================

package require tcltest 2.5
namespace import -force tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks ground.tcl]

# A netlist of two power NMOS on VSS and one small one, with resistors
# between the pieces a, b, m and the pin VSS:
#   a - m  r_am,  m - VSS  r_mp,  a - VSS  r_ap,  b - m  r_bm
# By hand, R_a = r_ap || (r_am + r_mp || (r_bm + open)) = r_ap || (r_am + r_mp)
# and R_b = r_bm + r_mp || (r_am + r_ap).
proc ground_netlist {r_am r_mp r_ap r_bm {extra ""}} {
    makeFile [join [list \
        "* ground case" \
        ".subckt top VSS TX G" \
        "X1 TX G VSS__a VSS__a sg13_hv_nmos w=400u l=0.45u ng=1" \
        "X2 VSS__b G TX VSS__b sg13_hv_nmos w=0.4m l=0.45u ng=1" \
        "X3 TX G VSS__c VSS sg13_hv_nmos w=2u l=2u ng=1" \
        "Rw0 VSS__a VSS__m $r_am" \
        "Rw1 VSS__m VSS $r_mp" \
        "Rw2 VSS__a VSS $r_ap" \
        "Rw3 VSS__b VSS__m $r_bm" \
        "Rw4 VSS__c VSS 1" \
        "Rw5 TX__x TX 1" \
        {*}$extra \
        ".ends top"] \n] ground_case.spice
}

proc parallel {x y} {
    expr {$x * $y / ($x + $y)}
}

proc ground_case {args} {
    swadt::ground::measure [swadt::ground::read_netlist [ground_netlist {*}$args]] VSS 400
}

proc close_to {value expected} {
    expr {abs($value - $expected) <= 1e-9 * abs($expected) ? "ok" : "$value, expected $expected"}
}

test ground-1.1 {resistance from each source to the pin by hand} -body {
    set result [ground_case 1 2 3 0.5]
    list [close_to [dict get $result ohms VSS__a] [parallel 3 3.0]] \
        [close_to [dict get $result ohms VSS__b] [expr {0.5 + [parallel 2 4.0]}]]
} -result {ok ok}

test ground-1.2 {the largest is X2's when its source is farther} -body {
    lindex [dict get [ground_case 1 2 3 0.5] worst] 0
} -result X2

test ground-1.3 {the largest is X1's when its source is farther} -body {
    # R_a = 30 || 3 = 2.73, R_b = 0.5 + 2 || 31 = 2.38
    lindex [dict get [ground_case 1 2 30 0.5] worst] 0
} -result X1

test ground-1.4 {the source is found on either channel terminal, the small NMOS left out} -body {
    lsort [dict keys [dict get [ground_case 1 2 3 0.5] sources]]
} -result {X1 X2}

test ground-1.5 {wiring counts by net and nodes of the net} -body {
    set result [ground_case 1 2 3 0.5]
    list [dict get $result counts VSS] [dict get $result counts TX] [dict get $result nodes]
} -result {5 1 5}

test ground-1.6 {resistors and nodes of every net, the most resistors first} -body {
    dict get [ground_case 1 2 3 0.5] table
} -result {VSS {5 5} TX {1 2}}

test ground-1.7 {the report prints each net's ratio and the total} -body {
    set text [swadt::ground::report [ground_case 1 2 3 0.5] VSS 400]
    list [regexp -line {^  VSS\s+5\s+5\s+1\.00$} $text] [regexp -line {^  TX\s+1\s+2\s+0\.50$} $text] \
        [regexp -line {^  total\s+6\s+7\s+0\.86$} $text]
} -result {1 1 1}

test ground-1.9 {a port without wiring is printed after the total, which leaves it out} -body {
    set text [swadt::ground::report [ground_case 1 2 3 0.5] VSS 400]
    list [regexp {total\s+6\s+7\s+0\.86\nports without wiring:\n  G\s+0\s+1\s+0\.00\n} $text] \
        [dict keys [dict get [ground_case 1 2 3 0.5] unwired]]
} -result {1 G}

test ground-1.10 {a port without wiring counts the nodes that devices give it} -body {
    dict get [ground_case 1 2 3 0.5 {"X4 TX G__x VSS VSS sg13_hv_nmos w=2u l=2u ng=1"}] unwired
} -result {G {0 2}}

test ground-1.8 {the solver agrees with an ngspice operating point} -body {
    set case [ground_netlist 1 2 30 0.5]
    set deck [makeFile [join [list \
        "* ground_op" \
        ".include [file tail $case]" \
        "Xtop VSS TX G top" \
        ".subckt sg13_hv_nmos d g s b w=1 l=1 ng=1" \
        "R1 d s 1e12" \
        ".ends" \
        "VP VSS 0 0" \
        "IA 0 xtop.vss__a 1" \
        ".control" \
        "op" \
        "print v(xtop.vss__a)" \
        ".endc" \
        ".end"] \n] ground_op.sp]
    set here [pwd]
    cd [file dirname $deck]
    set log [exec ngspice -b [file tail $deck] 2>@1]
    cd $here
    regexp -line {v\(xtop\.vss__a\)\s+=\s+(\S+)} $log -> volts
    set result [swadt::ground::measure [swadt::ground::read_netlist $case] VSS 400]
    expr {abs($volts - [dict get $result ohms VSS__a]) < 1e-6 ? "ok" : "$volts against [dict get $result ohms VSS__a]"}
} -result ok

test ground-2.1 {a piece with no path to the pin fails} -body {
    ground_case 1 2 3 0.5 {"Rw6 VSS__q VSS__r 1" "X4 TX G VSS__q VSS__q sg13_hv_nmos w=400u l=0.45u"}
} -returnCodes error -match glob -result {*no path to its pin*}

test ground-2.2 {a garbled resistor value fails} -body {
    ground_case 1 2 3 0.5 {"Rw6 VSS__a VSS 1x"}
} -returnCodes error -match glob -result {*not NAME A B OHMS*}

test ground-2.3 {a missing netlist fails} -body {
    swadt::ground::read_netlist [file join [temporaryDirectory] no_such.spice]
} -returnCodes error -match glob -result {*cannot open*}

test ground-2.4 {a net without wiring fails} -body {
    swadt::ground::measure [swadt::ground::read_netlist [ground_netlist 1 2 3 0.5]] NT1 400
} -returnCodes error -match glob -result {*no wiring resistor*}

test ground-2.5 {no NMOS of the width fails} -body {
    swadt::ground::measure [swadt::ground::read_netlist [ground_netlist 1 2 3 0.5]] VSS 300
} -returnCodes error -match glob -result {*no sg13_hv_nmos of 300 um*}

test ground-2.6 {a wiring resistor between two nets fails} -body {
    ground_case 1 2 3 0.5 {"Rw6 VSS__a TX__x 1"}
} -returnCodes error -match glob -result {*joins VSS__a of VSS to TX__x of TX*}

test ground-2.7 {a command line with a garbled width fails} -body {
    set status [catch {exec [info nameofexecutable] [file join $root checks ground.tcl] \
        [ground_netlist 1 2 3 0.5] VSS wide} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status [lindex [split $output \n] end]
} -match glob -result {1 {ground: FAIL (width wide*}}

# ----------------------------------------------------------------------------
# Study netlists with nets merged
# ----------------------------------------------------------------------------

source [file join $root benches study merge_nets.tcl]

proc merged {group} {
    set out [makeFile "" merged.spice]
    set removed [swadt::study::merge [ground_netlist 1 2 3 0.5 {"Cw0 VSS__a TX__x 1f"}] $out $group]
    set channel [open $out]
    set text [read $channel]
    close $channel
    list $removed $text
}

test ground-3.1 {merging VSS removes its wiring and renames its pieces} -body {
    lassign [merged VSS] removed text
    list $removed [regexp {VSS__} $text] [regexp -line {^Rw5 TX__x TX 1$} $text] \
        [regexp -line {^Cw0 VSS TX__x 1f$} $text] [regexp -line {^X1 TX G VSS VSS } $text]
} -result {5 0 1 1 1}

test ground-3.2 {every net leaves no wiring resistor, inner none of the ports} -body {
    list [lindex [merged every] 0] [lindex [merged inner] 0] [lindex [merged none] 0]
} -result {6 0 0}

test ground-3.3 {a netlist without a subcircuit fails} -body {
    swadt::study::merge [makeFile "Rw0 a b 1" nosub.spice] [makeFile "" out.spice] VSS
} -returnCodes error -match glob -result {*no .subckt line*}

cleanupTests
