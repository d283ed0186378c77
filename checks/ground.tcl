# ============================================================================
# ground.tcl   wiring count and source-to-pin resistance, extracted
# ============================================================================
# usage: tclsh checks/ground.tcl NETLIST [NET [WIDTH]]

source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace eval swadt::ground {
    namespace import ::swadt::check::*
}

# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------
# Returns a dict of devices {name {nodes model width}}, wiring resistors
# {a b ohms}, the ports of the cell and every node that a device of any
# kind touches. A piece of net NET is NET itself or NET__anything.

proc swadt::ground::read_netlist {path} {
    set devices [dict create]
    set wires {}
    set ports {}
    set terminals [dict create]
    set number 0
    set inside 0
    foreach line [split [text $path "extracted netlist"] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {
                set inside 1
                if {![llength $ports]} {
                    set ports [lrange $words 2 end]
                }
            }
            .ends   { set inside 0 }
            x* {
                set last [lsearch -glob $words *=*]
                set last [expr {$last < 0 ? [llength $words] - 2 : $last - 2}]
                foreach node [lrange $words 1 $last] {
                    dict set terminals $node 1
                }
                set model [lindex $words 5]
                if {![regexp {^sg13_hv_[np]mos$} $model]} {
                    continue
                }
                if {![regexp { w=(\S+)} $line -> width] || [set um [microns $width]] eq ""} {
                    error "$path:$number: MOS device without a readable width"
                }
                dict set devices [lindex $words 0] [list [lrange $words 1 4] $model $um]
            }
            rw* {
                lassign $words name a b ohms
                if {[llength $words] != 4 || ![is_number $ohms] || $ohms <= 0} {
                    error "$path:$number: wiring resistor is not NAME A B OHMS"
                }
                lappend wires [list $a $b $ohms]
            }
        }
    }
    if {![dict size $devices] || ![llength $wires]} {
        error "$path: no MOS device or no wiring resistor"
    }
    dict create devices $devices wires $wires ports $ports terminals [dict keys $terminals]
}

proc swadt::ground::microns {text} {
    set scale {m 1e3 u 1 n 1e-3}
    if {[regexp {^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([mun]?)$} $text -> value unit] && [is_number $value]} {
        return [expr {$value * ($unit eq "" ? 1e6 : [dict get $scale $unit])}]
    }
    return ""
}

proc swadt::ground::piece_of {node net} {
    expr {$node eq $net || [string match ${net}__* $node]}
}

# ----------------------------------------------------------------------------
# Resistance to the pin
# ----------------------------------------------------------------------------
# The net's wiring as a conductance matrix with the pin node grounded;
# returns the resistance from each asked node to the pin, by Gaussian
# elimination of the whole matrix once for every asked node.

proc swadt::ground::to_pin {wires net asked} {
    set index [dict create]
    set nodes {}
    foreach wire $wires {
        foreach node [lrange $wire 0 1] {
            if {$node ne $net && ![dict exists $index $node]} {
                dict set index $node [llength $nodes]
                lappend nodes $node
            }
        }
    }
    set size [llength $nodes]
    set row [lrepeat $size 0.0]
    set matrix [lrepeat $size $row]
    foreach wire $wires {
        lassign $wire a b ohms
        set g [expr {1.0 / $ohms}]
        foreach {p q} [list $a $b $b $a] {
            if {$p eq $net} {
                continue
            }
            set i [dict get $index $p]
            lset matrix $i $i [expr {[lindex $matrix $i $i] + $g}]
            if {$q ne $net} {
                set j [dict get $index $q]
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $g}]
            }
        }
    }
    set result [dict create]
    foreach node $asked {
        if {![dict exists $index $node]} {
            error "$node carries no wiring of $net"
        }
        set rhs [lrepeat $size 0.0]
        lset rhs [dict get $index $node] 1.0
        set volts [solve $matrix $rhs]
        dict set result $node [lindex $volts [dict get $index $node]]
    }
    return $result
}

proc swadt::ground::solve {matrix rhs} {
    set size [llength $rhs]
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $k]) < 1e-15} {
            error "a piece of the net has no path to its pin"
        }
        if {$pivot != $k} {
            set swap [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $rhs $k]
            lset rhs $k [lindex $rhs $pivot]
            lset rhs $pivot $swap
        }
        set top [lindex $matrix $k $k]
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / $top}]
            if {$factor == 0} {
                continue
            }
            for {set j $k} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
            lset rhs $i [expr {[lindex $rhs $i] - $factor * [lindex $rhs $k]}]
        }
    }
    set volts [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $rhs $i]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $volts $j]}]
        }
        lset volts $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $volts
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
# Wiring resistors and nodes of each net, every port of the cell among
# them even where it has no wiring, and for every NMOS of the given width
# the resistance from its terminal on NET to the pin, with the largest of
# them.

proc swadt::ground::net_of {node} {
    lindex [split [string map {__ \x01} $node] \x01] 0
}

# Wiring resistors and distinct nodes of every net that has wiring, as
# {net {resistors nodes}}, the nets of most resistors first.
proc swadt::ground::net_counts {wires} {
    set counts [dict create]
    set seen [dict create]
    foreach wire $wires {
        lassign $wire a b
        set name [net_of $a]
        if {[net_of $b] ne $name} {
            error "wiring resistor joins $a of $name to $b of [net_of $b]"
        }
        dict incr counts $name
        dict set seen $name $a 1
        dict set seen $name $b 1
    }
    set table [dict create]
    foreach {name count} [lsort -stride 2 -index 1 -integer -decreasing $counts] {
        dict set table $name [list $count [dict size [dict get $seen $name]]]
    }
    return $table
}

proc swadt::ground::measure {netlist net width} {
    set wires [dict get $netlist wires]
    set table [net_counts $wires]
    set counts [dict map {name pair} $table {lindex $pair 0}]
    set own [lmap wire $wires {
        if {![piece_of [lindex $wire 0] $net] || ![piece_of [lindex $wire 1] $net]} continue
        set wire
    }]
    if {![llength $own]} {
        error "net $net has no wiring resistor"
    }
    set sources [dict create]
    dict for {name device} [dict get $netlist devices] {
        lassign $device nodes model um
        if {$model ne "sg13_hv_nmos" || abs($um - $width) > 1e-6 * $width} {
            continue
        }
        lassign $nodes drain gate source
        set on [lmap node [list $drain $source] {
            if {![piece_of $node $net]} continue
            set node
        }]
        if {[llength $on] != 1} {
            error "$name has [llength $on] channel terminals on $net"
        }
        dict set sources $name [lindex $on 0]
    }
    if {![dict size $sources]} {
        error "no sg13_hv_nmos of $width um has a terminal on $net"
    }
    set ohms [to_pin $own $net [lsort -unique [dict values $sources]]]
    set worst ""
    dict for {name node} $sources {
        set value [dict get $ohms $node]
        if {$worst eq "" || $value > [lindex $worst 1]} {
            set worst [list $name $value]
        }
    }
    set nodes [lsort -unique [concat {*}[lmap wire $own {lrange $wire 0 1}]]]

    # ports without wiring, with the nodes that devices give them
    set unwired [dict create]
    foreach port [dict get $netlist ports] {
        if {[dict exists $table $port]} {
            continue
        }
        set pieces [lmap node [dict get $netlist terminals] {
            if {![piece_of $node $port]} continue
            set node
        }]
        dict set unwired $port [list 0 [expr {max(1, [llength $pieces])}]]
    }
    dict create counts $counts table $table unwired $unwired nodes [llength $nodes] sources $sources \
        ohms $ohms worst $worst
}

proc swadt::ground::report {result net width} {
    set lines [list "wiring of every net:" [format "  %-28s %9s %6s %6s" net resistors nodes ratio]]
    set total 0
    set all 0
    dict for {name pair} [dict get $result table] {
        lassign $pair count nodes
        incr total $count
        incr all $nodes
        lappend lines [format "  %-28s %9d %6d %6.2f" $name $count $nodes [expr {double($count) / $nodes}]]
    }
    lappend lines [format "  %-28s %9d %6d %6.2f" total $total $all [expr {double($total) / $all}]]
    if {[dict size [dict get $result unwired]]} {
        lappend lines "ports without wiring:"
        dict for {name pair} [dict get $result unwired] {
            lassign $pair count nodes
            lappend lines [format "  %-28s %9d %6d %6.2f" $name $count $nodes 0.0]
        }
    }
    lappend lines "resistance from each sg13_hv_nmos of $width um to the $net pin:"
    dict for {name node} [dict get $result sources] {
        lappend lines [format "  %-8s %-28s %8.2f mohm" $name $node \
            [expr {1e3 * [dict get $result ohms $node]}]]
    }
    lassign [dict get $result worst] name value
    lappend lines [format "largest: %s, %.2f mohm" $name [expr {1e3 * $value}]]
    join $lines \n
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc swadt::ground::main {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 3} {
        puts "usage: tclsh checks/ground.tcl NETLIST \[NET \[WIDTH_UM\]\]"
        puts "ground: FAIL (one to three arguments expected)"
        return 1
    }
    lassign [concat $arguments [lrange {VSS 400} [expr {[llength $arguments] - 1}] end]] path net width
    if {[catch {
        if {![is_number $width] || $width <= 0} {
            error "width $width is not a positive number"
        }
        set result [measure [read_netlist $path] $net $width]
    } message]} {
        puts "ground: FAIL ($message)"
        return 1
    }
    puts [report $result $net $width]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [swadt::ground::main $::argv]
}
