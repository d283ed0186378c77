# ============================================================================
# netlist.test   leaf schematics and the bridge netlists
# ============================================================================

package require tcltest 2.5
namespace import -force tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root swadt swadt.tcl]
source [file join $root swadt netlist.tcl]

proc case {name} {
    file join $::cases $name
}

set pleaf [swadt::leaves::read [file join $root cells pfinger.spice]]
set nleaf [swadt::leaves::read [file join $root cells nfinger.spice]]
set sizing {pmos_fingers 10 nmos_fingers 6}

# ----------------------------------------------------------------------------
# Leaf schematics
# ----------------------------------------------------------------------------

test netlist-1.1 {power leaves as drawn} -body {
    list $pleaf $nleaf
} -result {{model sg13_hv_pmos width_um 400 length_um 0.40 stripes 2} {model sg13_hv_nmos width_um 400 length_um 0.45 stripes 2}}

test netlist-1.2 {missing leaf schematic} -body {
    swadt::leaves::read [case leaf_nonexistent.spice]
} -returnCodes error -result "[case leaf_nonexistent.spice]: leaf schematic not found"

test netlist-1.3 {leaf without a device} -body {
    swadt::leaves::read [case leaf_none.spice]
} -returnCodes error -result "[case leaf_none.spice]: no sg13_hv device found"

test netlist-1.4 {leaf with stripes of two widths} -body {
    swadt::leaves::read [case leaf_mixed.spice]
} -returnCodes error -result "[case leaf_mixed.spice]:4: stripes of one leaf differ"

test netlist-1.5 {device line without a width} -body {
    swadt::leaves::read [case leaf_no_width.spice]
} -returnCodes error -result "[case leaf_no_width.spice]:3: device without w=...u and l=...u"

# ----------------------------------------------------------------------------
# Bridge schematic
# ----------------------------------------------------------------------------

test netlist-2.1 {cross-connected gates and sized counts} -body {
    regexp -all -inline -line {^X\S+ .*$} [swadt::netlist::bridge $sizing $pleaf $nleaf]
} -result {{XMP1 TX1 TX2 VDDP1 VDDP1 sg13_hv_pmos w=400u l=0.4u ng=1 m=10} {XMP2 TX2 TX1 VDDP2 VDDP2 sg13_hv_pmos w=400u l=0.4u ng=1 m=10} {XMN1 TX1 NT1 VSS VSS sg13_hv_nmos w=400u l=0.45u ng=1 m=6} {XMN2 TX2 NT2 VSS VSS sg13_hv_nmos w=400u l=0.45u ng=1 m=6}}

# ----------------------------------------------------------------------------
# Gate ladder
# ----------------------------------------------------------------------------
# Hand figures for MP1: 10 stripes of 400 um by 0.40 um at 7 ohm/sq are
# 7000 ohm each, 700 ohm in parallel from end to end; the segments add up to
# 10 x 400 um of gate.

proc ladder_sums {text name rsh} {
    set ohms 0.0
    foreach {line expression} [regexp -all -inline -line "^R${name}_\\S+ \\S+ \\S+ \\{(\\S+)\\}$" $text] {
        set ohms [expr {$ohms + [expr [string map [list rsh_rsil $rsh] $expression]]}]
    }
    set width 0.0
    foreach {line segment count} [regexp -all -inline -line "^X${name}_\\d+ .* w=(\\S+)u l=\\S+ ng=1 m=(\\d+)$" $text] {
        set width [expr {$width + $segment * $count}]
    }
    list [format %.3f $ohms] [format %.3f $width]
}

test netlist-3.1 {ladder resistance and gate width of MP1} -body {
    ladder_sums [swadt::netlist::bridge_ladder $sizing $pleaf $nleaf 8] MP1 7.0
} -result {700.000 4000.000}

test netlist-3.2 {ladder of MN1 fed from NT1 at both ends} -body {
    set text [swadt::netlist::bridge_ladder $sizing $pleaf $nleaf 8]
    list [regexp -all -line {^RMN1_a NT1 MN1_g1 } $text] [regexp -all -line {^RMN1_b MN1_g8 NT1 } $text] \
        [ladder_sums $text MN1 7.0]
} -result {1 1 {1037.037 2400.000}}

cleanupTests
