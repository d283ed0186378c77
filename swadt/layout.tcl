# ============================================================================
# layout.tcl   swadt layout: leaves tiled in Magic, GDS and netlist
# ============================================================================

namespace eval swadt::layout {}

foreach part {netlist} {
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

    set pleaf [swadt::leaves::read [file join $root cells pfinger.spice]]
    set nleaf [swadt::leaves::read [file join $root cells nfinger.spice]]
    foreach {key leaf} [list pmos $pleaf nmos $nleaf] {
        set fingers [dict get $sizing ${key}_fingers]
        if {[dict get $sizing ${key}_finger_um] != [dict get $leaf width_um]
                || $fingers % [dict get $leaf stripes] != 0} {
            error "$key: $fingers fingers of [dict get $sizing ${key}_finger_um] um do not tile\
                [dict get $leaf stripes]-stripe leaves of [dict get $leaf width_um] um"
        }
    }

    # tiling, in Magic
    set build [file join $root build]
    set folder [file join $build layout]
    file mkdir $folder [file join $build gds] [file join $build netlist]
    set tile [dict create root $root out [file join $folder mag] \
        pmos_leaves [expr {[dict get $sizing pmos_fingers] / [dict get $pleaf stripes]}] \
        nmos_leaves [expr {[dict get $sizing nmos_fingers] / [dict get $nleaf stripes]}] \
        pmos_width [dict get $pleaf width_um] pmos_length [dict get $pleaf length_um] \
        nmos_width [dict get $nleaf width_um] nmos_length [dict get $nleaf length_um]]
    set gds [file join $build gds bridge.gds]
    set script [file join $folder bridge.tcl]
    set channel [open $script w]
    puts $channel "set ::tile [list $tile]"
    puts $channel "source [list [file join $root swadt tile.tcl]]"
    puts $channel "puts \"bridge box \[swadt::tile::bridge\]\""
    puts $channel "load bridge"
    puts $channel "gds write [list $gds]"
    puts $channel "puts \"LAYOUT DONE\""
    puts $channel "quit -noprompt"
    close $channel
    file delete -force $gds
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set log [file join $folder bridge.log]
    if {[catch {exec magic -dnull -noconsole -rcfile $rc $script >& $log} problem]
            || ![file exists $gds]} {
        error "magic did not write $gds; see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {![string match "*LAYOUT DONE*" $text] || [regexp -line {^Error} $text]} {
        error "magic stopped early; see $log"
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
    puts "wrote $gds, $netlist and $ladder"
}
