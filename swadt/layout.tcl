# ============================================================================
# layout.tcl   swadt layout: leaves tiled in Magic, GDS and netlist
# ============================================================================

namespace eval swadt::layout {}

foreach part {netlist route} {
    source [file join $swadt::root swadt $part.tcl]
}

proc swadt::layout::run {sizing_path} {
    set root $swadt::root
    if {![file readable $sizing_path]} {
        error "$sizing_path: sizing dict not found; run swadt size first"
    }
    namespace eval ::swadt::layout::loaded [list source $sizing_path]
    set sizing $::swadt::layout::loaded::sizing
    namespace delete ::swadt::layout::loaded

    # Each switch tiles whole leaves, and an odd stripe left over goes to a
    # one-stripe leaf at one end of its array.
    set pleaf [swadt::leaves::read [file join $root cells pfinger.spice]]
    set nleaf [swadt::leaves::read [file join $root cells nfinger.spice]]
    set counts [dict create]
    foreach {key leaf} [list pmos $pleaf nmos $nleaf] {
        foreach field {fingers finger_um} {
            if {![dict exists $sizing ${key}_$field]} {
                error "$sizing_path: no ${key}_$field in the sizing dict"
            }
        }
        set fingers [dict get $sizing ${key}_fingers]
        if {![string is entier -strict $fingers] || $fingers < 1} {
            error "$sizing_path: ${key}_fingers \"$fingers\" is not a finger count"
        }
        set stripes [dict get $leaf stripes]
        set leaves [expr {$fingers / $stripes}]
        set end [expr {$fingers % $stripes}]
        if {[dict get $sizing ${key}_finger_um] != [dict get $leaf width_um]
                || $leaves < 1 || $end > 1} {
            error "$key: $fingers fingers of [dict get $sizing ${key}_finger_um] um do not tile\
                [dict get $leaf stripes]-stripe leaves of [dict get $leaf width_um] um"
        }
        dict set counts $key [list $leaves $end]
    }

    # tiling, in Magic
    set build [file join $root build]
    set folder [file join $build layout]
    file mkdir $folder [file join $folder mag] [file join $build gds] [file join $build netlist]
    set tile [dict create root $root out [file join $folder mag] \
        pmos_leaves [lindex [dict get $counts pmos] 0] pmos_end [lindex [dict get $counts pmos] 1] \
        nmos_leaves [lindex [dict get $counts nmos] 0] nmos_end [lindex [dict get $counts nmos] 1] \
        pmos_width [dict get $pleaf width_um] pmos_length [dict get $pleaf length_um] \
        nmos_width [dict get $nleaf width_um] nmos_length [dict get $nleaf length_um]]
    # the central block's leaf netlist, written first because the tiler reads it
    set netlist_folder [file join $build netlist]
    set ccbridge_netlist [file join $netlist_folder ccbridge.spice]
    set channel [open $ccbridge_netlist w]
    puts -nonewline $channel [swadt::netlist::ccbridge $root $sizing $pleaf $nleaf]
    close $channel

    set gds [file join $build gds bridge.gds]
    set ccbridge_gds [file join $build gds ccbridge.gds]
    set script [file join $folder bridge.tcl]
    set channel [open $script w]
    puts $channel "set ::tile [list $tile]"
    foreach part {swadt/tile.tcl cells/draw/gates.tcl cells/draw/analog.tcl swadt/route.tcl} {
        puts $channel "source [list [file join $root $part]]"
    }
    puts $channel "set instances \[swadt::route::instances [list $ccbridge_netlist] ctrl [list [file join $root cells]]\]"
    puts $channel "set leaves \[lsort -unique \[lmap instance \$instances {lindex \$instance 1}\]\]"
    puts $channel "set cells \[swadt::tile::leaf_cells [list [file join $folder mag]] \$leaves\]"
    puts $channel "puts \"ccbridge box \[swadt::tile::ccbridge \$instances \$cells\]\""
    puts $channel "load bridge"
    puts $channel "gds write [list $gds]"
    puts $channel "load ccbridge"
    puts $channel "gds write [list $ccbridge_gds]"
    puts $channel "puts \"LAYOUT DONE\""
    puts $channel "quit -noprompt"
    close $channel
    file delete -force $gds $ccbridge_gds
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set log [file join $folder bridge.log]
    if {[catch {exec magic -dnull -noconsole -rcfile $rc $script >& $log} problem]
            || ![file exists $gds] || ![file exists $ccbridge_gds]} {
        error "magic did not write $gds and $ccbridge_gds; see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {![string match "*LAYOUT DONE*" $text] || [regexp -line {^Error} $text]} {
        error "magic stopped early; see $log"
    }

    # Magic writes rppd without its EXTBlock layer, which the kit's deck needs
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    if {[catch {exec $python [file join $root cells draw extblock.py] $ccbridge_gds} problem]} {
        error "EXTBlock step failed on $ccbridge_gds: $problem"
    }

    # schematic
    set netlist [file join $build netlist bridge.spice]
    set channel [open $netlist w]
    puts -nonewline $channel [swadt::netlist::bridge $sizing $pleaf $nleaf]
    close $channel
    set ladder [file join $build netlist bridge_ladder.spice]
    set channel [open $ladder w]
    puts -nonewline $channel [swadt::netlist::bridge_ladder $sizing $pleaf $nleaf 8]
    close $channel
    puts "wrote $gds, $ccbridge_gds, $netlist, $ccbridge_netlist and $ladder"
}
