# ============================================================================
# merge_nets.tcl   extracted netlist with chosen nets merged, for studies
# ============================================================================
# usage: tclsh benches/study/merge_nets.tcl IN OUT GROUP
# GROUP is none, every, inner (every net that is no port of the cell) or a
# comma list of net names. Every piece of a chosen net (NET__anything)
# becomes NET, its wiring resistors go and its wiring capacitors join the
# net's one node. The result is a study netlist and is never signed off.

namespace eval swadt::study {}

proc swadt::study::merged_name {node chosen} {
    set net [lindex [split [string map {__ \x01} $node] \x01] 0]
    if {$chosen eq "*" || $net in $chosen} {
        return $net
    }
    return $node
}

proc swadt::study::merge {in out group} {
    set channel [open $in]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.subckt\s+\S+\s+(.*)$} $text -> ports]} {
        error "$in: no .subckt line"
    }

    # nets of the wiring
    set nets {}
    foreach line [split $text \n] {
        if {[regexp {^Rw\S*\s+(\S+)\s+\S+} $line -> node]} {
            lappend nets [lindex [split [string map {__ \x01} $node] \x01] 0]
        }
    }
    set nets [lsort -unique $nets]
    switch -- $group {
        none    { set chosen {} }
        every   { set chosen * }
        inner   { set chosen [lmap net $nets {if {$net in $ports} continue; set net}] }
        default { set chosen [split $group ,] }
    }

    set lines {}
    set removed 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set kind [string index [lindex $words 0] 0]
        if {[regexp {^(Rw|Cw)} [lindex $words 0]]} {
            lassign $words name a b value
            set a [merged_name $a $chosen]
            set b [merged_name $b $chosen]
            if {$a eq $b} {
                incr removed [string match Rw* $name]
                continue
            }
            lappend lines [join [list $name $a $b $value] " "]
        } elseif {$kind in {X R C} && ![string match .* $line]} {
            lappend lines [join [lmap word $words {
                expr {[string match *=* $word] ? $word : [merged_name $word $chosen]}
            }] " "]
        } else {
            lappend lines $line
        }
    }
    set channel [open $out w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $removed
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh benches/study/merge_nets.tcl IN OUT GROUP"
        exit 1
    }
    puts "removed [swadt::study::merge {*}$argv]"
}
