# ============================================================================
# route.test   leaf netlist reading and channel tracks
# ============================================================================

package require tcltest 2.5
namespace import -force tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root swadt route.tcl]

proc block {lines} {
    join [concat [list ".subckt top A Y VDD VSS"] $lines [list ".ends top"]] \n
}

# ----------------------------------------------------------------------------
# Leaf ports and instances
# ----------------------------------------------------------------------------

test route-1.1 {leaf ports in schematic order} -body {
    swadt::route::ports [file join $cases route_leaf.spice]
} -result {a y VDD VSS}

test route-1.2 {missing leaf schematic} -body {
    swadt::route::ports [file join $cases route_nonexistent.spice]
} -returnCodes error -match glob -result {*cannot open leaf schematic*}

test route-1.3 {leaf file without its subckt} -body {
    swadt::route::ports [file join $cases route_noheader.spice]
} -returnCodes error -match glob -result {*no .subckt route_noheader line*}

test route-1.4 {instances map ports to nets} -body {
    swadt::route::instances_text [block {"X1 A n1 VDD VSS route_leaf" "X2 n1 Y VDD VSS route_leaf"}] \
        top $cases
} -result {{X1 route_leaf {a A y n1 VDD VDD VSS VSS}} {X2 route_leaf {a n1 y Y VDD VDD VSS VSS}}}

test route-1.5 {instance with one node short} -body {
    swadt::route::instances_text [block {"X1 A n1 VDD route_leaf"}] top $cases
} -returnCodes error -match glob -result {*X1 has 3 nodes, route_leaf has 4 ports*}

test route-1.6 {a device in the leaf netlist} -body {
    swadt::route::instances_text [block {"M1 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u"}] top $cases
} -returnCodes error -match glob -result {*only leaf instances*}

test route-1.7 {leaf without a schematic} -body {
    swadt::route::instances_text [block {"X1 A Y VDD VSS route_missing"}] top $cases
} -returnCodes error -match glob -result {*cannot open leaf schematic*}

test route-1.8 {subckt without its ends} -body {
    swadt::route::instances_text ".subckt top A Y VDD VSS\nX1 A Y VDD VSS route_leaf\n" top $cases
} -returnCodes error -match glob -result {*no .subckt top ... .ends*}

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------

test route-2.1 {overlapping nets take two tracks} -body {
    swadt::route::tracks {a {0 10} b {5 15}} 1.0
} -result {a 0 b 1}

test route-2.2 {a net exactly one gap after another shares its track} -body {
    swadt::route::tracks {a {0 10} b {11 15}} 1.0
} -result {a 0 b 0}

test route-2.3 {a net just under one gap after another takes a new track} -body {
    swadt::route::tracks {a {0 10} b {10.99 15}} 1.0
} -result {a 0 b 1}

test route-2.4 {the assignment does not depend on the order given} -body {
    list [swadt::route::tracks {a {10 0} b {15 5} c {16 20}} 1.0] \
        [swadt::route::tracks {c {20 16} b {5 15} a {0 10}} 1.0]
} -result {{a 0 b 1 c 0} {a 0 b 1 c 0}}

test route-2.5 {the lowest free track is taken} -body {
    swadt::route::tracks {a {0 4} b {1 20} c {6 8}} 1.0
} -result {a 0 b 1 c 0}

test route-2.6 {net without a pin} -body {
    swadt::route::tracks {a {0 4} b {}} 1.0
} -returnCodes error -result {route: net b has no pin}

cleanupTests
