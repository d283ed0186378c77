# ============================================================================
# route.tcl   leaf netlist reading and channel track assignment
# ============================================================================

namespace eval swadt::route {}

# ----------------------------------------------------------------------------
# Ports of a leaf schematic
# ----------------------------------------------------------------------------

proc swadt::route::ports {path} {
    if {[catch {open $path} channel]} {
        error "$path: cannot open leaf schematic: $channel"
    }
    set text [read $channel]
    close $channel
    set name [file rootname [file tail $path]]
    if {![regexp -line -nocase "^\\.subckt\\s+$name\\s+(.*)$" $text -> ports]} {
        error "$path: no .subckt $name line"
    }
    regexp -all -inline {\S+} $ports
}

# ----------------------------------------------------------------------------
# Instances of a leaf netlist
# ----------------------------------------------------------------------------
# Reads the subckt of a netlist whose X lines instantiate leaves. Returns a
# list of {instance leaf {port net ...}}, with each leaf's port order taken
# from its schematic in the given folder. A leaf without a schematic, or an
# instance whose node count differs from its leaf's ports, is refused.

proc swadt::route::instances {path subckt folder} {
    if {[catch {open $path} channel]} {
        error "$path: cannot open netlist: $channel"
    }
    set text [read $channel]
    close $channel
    instances_text $text $subckt $folder $path
}

proc swadt::route::instances_text {text subckt folder {path netlist}} {
    set lines [split $text \n]

    set inside 0
    set result {}
    set known [dict create]
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt" && [lindex $fields 1] eq $subckt} {
            set inside 1
            continue
        }
        if {$inside && $first eq ".ends"} {
            return $result
        }
        if {!$inside} {
            continue
        }
        if {[string index $first 0] ne "x"} {
            error "$path:$number: only leaf instances are allowed in $subckt"
        }
        set leaf [lindex $fields end]
        set nodes [lrange $fields 1 end-1]
        if {![dict exists $known $leaf]} {
            dict set known $leaf [ports [file join $folder $leaf.spice]]
        }
        set ports [dict get $known $leaf]
        if {[llength $nodes] != [llength $ports]} {
            error "$path:$number: [lindex $fields 0] has [llength $nodes] nodes, $leaf has\
                [llength $ports] ports"
        }
        set pins [dict create]
        foreach port $ports node $nodes {
            dict set pins $port $node
        }
        lappend result [list [lindex $fields 0] $leaf $pins]
    }
    error "$path: no .subckt $subckt ... .ends"
}

# ----------------------------------------------------------------------------
# Channel tracks by the left edge
# ----------------------------------------------------------------------------
# nets: {net {x ...} ...}, the pin positions of each net along the channel.
# Every net gets one horizontal track from its leftmost to its rightmost
# pin. Nets are taken from the left, each on the lowest track whose last
# segment ends at least gap before it starts. Pins drop onto their track in
# a layer of their own, so only horizontal overlaps constrain the tracks.
# Returns {net track ...} with tracks counted from 0.

proc swadt::route::tracks {nets gap} {
    set spans {}
    dict for {net places} $nets {
        if {[llength $places] == 0} {
            error "route: net $net has no pin"
        }
        set sorted [lsort -real $places]
        lappend spans [list $net [lindex $sorted 0] [lindex $sorted end]]
    }
    set spans [lsort -real -index 1 [lsort -index 0 $spans]]
    set ends {}
    set assigned [dict create]
    foreach span $spans {
        lassign $span net left right
        set track -1
        for {set index 0} {$index < [llength $ends]} {incr index} {
            if {[lindex $ends $index] + $gap <= $left} {
                set track $index
                break
            }
        }
        if {$track < 0} {
            set track [llength $ends]
            lappend ends $right
        } else {
            lset ends $track $right
        }
        dict set assigned $net $track
    }
    return $assigned
}
