# ============================================================================
# tile.tcl   bridge tiling from power leaves, Magic Tcl
# ============================================================================
# Run inside Magic with the kit's magicrc. The caller sets ::tile, a dict
# with root, out, pmos_leaves, nmos_leaves, pmos_width, pmos_length,
# nmos_width and nmos_length (microns).

source [file join [dict get $::tile root] cells draw finger.tcl]

namespace eval swadt::tile {}

# ----------------------------------------------------------------------------
# Floorplan values, microns
# ----------------------------------------------------------------------------

set swadt::tile::plan {
    array_gap      4.0
    column_width   2.0
    column_gap     0.6
    row_width      6.0
    row_gap        2.0
    row_over       1.0
    pad_length     2.0
    top_column_gap 5.0
    band           2.0
    pad            3.0
}

proc swadt::tile::rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Stacked vias from a leaf's metal1 strap up to a top metal row. Metal2 to
# metal5 exist only under the rows, so straps of opposite nets face each
# other in metal1 only.
proc swadt::tile::stack {x1 y1 x2 y2} {
    foreach via {via1 via2 via3 via4 via5} {
        rect $via $x1 $y1 $x2 $y2
    }
}

# One top metal row over a span of leaves, with a via stack on each of the
# given straps.
proc swadt::tile::row {y span straps} {
    variable plan
    dict with plan {}
    rect metal6 [expr {[lindex $span 0] - $row_over}] $y [expr {[lindex $span 1] + $row_over}] \
        [expr {$y + $row_width}]
    set middle [expr {$y + $row_width / 2.0}]
    foreach strap $straps {
        stack [lindex $strap 0] [expr {$middle - $pad_length / 2.0}] [lindex $strap 1] \
            [expr {$middle + $pad_length / 2.0}]
    }
}

proc swadt::tile::port_label {text layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $text c $layer
    port make
}

# ----------------------------------------------------------------------------
# Leaves
# ----------------------------------------------------------------------------

proc swadt::tile::leaf {name type length width folder} {
    load $name -silent
    set geometry [swadt::leaf::draw [dict create type $type length $length width $width]]
    select top cell
    set bbox [box values]
    save [file join $folder $name]
    return [dict merge $geometry [dict create bbox $bbox width $width]]
}

# Place count leaves with their origins from (x, y) on the leaf pitch.
proc swadt::tile::place_row {name geometry count x y} {
    lassign [dict get $geometry bbox] llx lly
    set pitch [dict get $geometry pitch]
    for {set index 0} {$index < $count} {incr index} {
        set origin [expr {$x + $index * $pitch}]
        box values [expr {$origin + $llx}]um [expr {$y + $lly}]um \
            [expr {$origin + $llx}]um [expr {$y + $lly}]um
        getcell $name
    }
    return [list $x [expr {$x + $count * $pitch}]]
}

# ----------------------------------------------------------------------------
# Leaf arrays
# ----------------------------------------------------------------------------
# The four switches in a row, MP1 MN1 MN2 MP2, centred on one horizontal
# axis. Returns a dict of each switch's span, leaf geometry, vertical offset
# and the side of its gate column, with the lowest and highest gate rows.

proc swadt::tile::arrays {pleaf nleaf pcount ncount} {
    variable plan
    set gap [dict get $plan array_gap]
    set height [expr {max([dict get $pleaf width], [dict get $nleaf width])}]
    set py [expr {($height - [dict get $pleaf width]) / 2.0}]
    set ny [expr {($height - [dict get $nleaf width]) / 2.0}]

    set arrays [dict create]
    set x 0.0
    foreach {switch name leaf count y side} [list \
            MP1 pfinger $pleaf $pcount $py left  MN1 nfinger $nleaf $ncount $ny left \
            MN2 nfinger $nleaf $ncount $ny right MP2 pfinger $pleaf $pcount $py right] {
        set span [place_row $name $leaf $count $x $y]
        dict set arrays $switch [dict create span $span leaf $leaf y $y side $side]
        set x [expr {[lindex $span 1] + $gap}]
    }
    dict set arrays bottom [expr {min($py, $ny)}]
    dict set arrays top [expr {max($py + [dict get $pleaf width], $ny + [dict get $nleaf width])}]
    dict set arrays lowest [expr {min($py + [dict get $pleaf row_low], $ny + [dict get $nleaf row_low])}]
    dict set arrays highest [expr {max($py + [dict get $pleaf row_high], $ny + [dict get $nleaf row_high])}]
    return $arrays
}

proc swadt::tile::switches {} {
    list MP1 MN1 MN2 MP2
}

# ----------------------------------------------------------------------------
# Gate rows and side columns
# ----------------------------------------------------------------------------
# Metal2 rows over the leaves' metal1 gate rows, and a column at the outer
# side of each switch that joins its top and bottom rows. Returns each
# column as {x1 x2 low high}.

proc swadt::tile::gate_rows {arrays} {
    foreach switch [switches] {
        dict with arrays $switch {}
        lassign $span left right
        set low [expr {$y + [dict get $leaf row_low]}]
        set high [expr {$y + [dict get $leaf row_high]}]
        set row [dict get $leaf gate_row]
        foreach bottom [list $low [expr {$high - $row}]] {
            rect metal2 $left $bottom $right [expr {$bottom + $row}]
            rect via1 [expr {$left + 0.1}] [expr {$bottom + 0.1}] \
                [expr {$right - 0.1}] [expr {$bottom + $row - 0.1}]
        }
    }
}

proc swadt::tile::gate_columns {arrays} {
    variable plan
    dict with plan {}
    set columns [dict create]
    foreach switch [switches] {
        dict with arrays $switch {}
        lassign $span left right
        if {$side eq "left"} {
            set x2 [expr {$left - $column_gap}]
            set x1 [expr {$x2 - $column_width}]
        } else {
            set x1 [expr {$right + $column_gap}]
            set x2 [expr {$x1 + $column_width}]
        }
        set low [expr {$y + [dict get $leaf row_low]}]
        set high [expr {$y + [dict get $leaf row_high]}]
        foreach metal {metal2 metal3 metal4} {
            rect $metal $x1 $low $x2 $high
        }
        foreach via {via2 via3} {
            rect $via [expr {$x1 + 0.1}] [expr {$low + 0.1}] [expr {$x2 - 0.1}] [expr {$high - 0.1}]
        }
        set bar [expr {$side eq "left" ? $left : $right}]
        foreach bottom [list $low [expr {$high - [dict get $leaf gate_row]}]] {
            rect metal2 [expr {min($x1, $bar)}] $bottom [expr {max($x2, $bar)}] \
                [expr {$bottom + [dict get $leaf gate_row]}]
        }
        dict set columns $switch [list $x1 $x2 $low $high]
    }
    return $columns
}

# ----------------------------------------------------------------------------
# Straps of one switch
# ----------------------------------------------------------------------------
# The metal1 straps of a switch's source stripes (the half stripes at both
# ends included) and of its drain stripes, each as {x1 x2}.

proc swadt::tile::straps {span leaf} {
    lassign $span left right
    set pitch [dict get $leaf pitch]
    set edge [dict get $leaf source_end]
    set sources [list [list $left [expr {$left + $edge}]]]
    set drains [list]
    for {set x $left} {$x < $right - 0.01} {set x [expr {$x + $pitch}]} {
        lappend drains [list [expr {$x + [dict get $leaf drain_left]}] [expr {$x + [dict get $leaf drain_right]}]]
        set next [expr {$x + $pitch}]
        if {$next < $right - 0.01} {
            lappend sources [list [expr {$next - $edge}] [expr {$next + $edge}]]
        }
    }
    lappend sources [list [expr {$right - $edge}] $right]
    list $sources $drains
}

# ----------------------------------------------------------------------------
# Top metal rows and columns
# ----------------------------------------------------------------------------
# Metal6 rows cross the switches, source rows and drain rows in turn, each
# with via stacks onto its own straps. Metal7 columns, one a net, take the
# rows to the ports. Returns the row set {start period rows} and the columns.

proc swadt::tile::metal_rows {arrays} {
    variable plan
    dict with plan {}
    set bottom [dict get $arrays bottom]
    set top [dict get $arrays top]
    set period [expr {2 * ($row_width + $row_gap)}]
    set rows [expr {int(($top - $bottom) / $period)}]
    set start [expr {$bottom + ($top - $bottom - $rows * $period + $row_gap) / 2.0}]

    foreach switch [switches] {
        dict with arrays $switch {}
        lassign [straps $span $leaf] sources($switch) drains($switch)
    }
    set mp1 [dict get $arrays MP1 span]
    set mn1 [dict get $arrays MN1 span]
    set mn2 [dict get $arrays MN2 span]
    set mp2 [dict get $arrays MP2 span]
    set source_rows [list \
        $mp1 $sources(MP1) \
        [list [lindex $mn1 0] [lindex $mn2 1]] [concat $sources(MN1) $sources(MN2)] \
        $mp2 $sources(MP2)]
    set drain_rows [list \
        [list [lindex $mp1 0] [lindex $mn1 1]] [concat $drains(MP1) $drains(MN1)] \
        [list [lindex $mn2 0] [lindex $mp2 1]] [concat $drains(MN2) $drains(MP2)]]

    for {set index 0} {$index < $rows} {incr index} {
        set s1 [expr {$start + $index * $period}]
        set d1 [expr {$s1 + $row_width + $row_gap}]
        foreach {span strap_set} $source_rows {
            row $s1 $span $strap_set
        }
        foreach {span strap_set} $drain_rows {
            row $d1 $span $strap_set
        }
    }
    list $start $period $rows
}

proc swadt::tile::metal_columns {arrays rowset} {
    variable plan
    dict with plan {}
    lassign $rowset start period rows
    set centre [dict create]
    foreach switch [switches] {
        set span [dict get $arrays $switch span]
        dict set centre $switch [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
    }
    set half [expr {$top_column_gap / 2.0}]
    set column_x [dict create \
        VDDP1 [list [lindex [dict get $arrays MP1 span] 0] [expr {[dict get $centre MP1] - $half}]] \
        TX1   [list [expr {[dict get $centre MP1] + $half}] [expr {[dict get $centre MN1] - $half}]] \
        VSS   [list [expr {[dict get $centre MN1] + $half}] [expr {[dict get $centre MN2] - $half}]] \
        TX2   [list [expr {[dict get $centre MN2] + $half}] [expr {[dict get $centre MP2] - $half}]] \
        VDDP2 [list [expr {[dict get $centre MP2] + $half}] [lindex [dict get $arrays MP2 span] 1]]]
    set low [expr {[dict get $arrays lowest] - $band - $pad}]
    set high [expr {[dict get $arrays highest] + $band + $pad}]
    dict for {net span} $column_x {
        rect metal7 [lindex $span 0] $low [lindex $span 1] [expr {$high + $pad}]
    }
    for {set index 0} {$index < $rows} {incr index} {
        set s1 [expr {$start + $index * $period}]
        set d1 [expr {$s1 + $row_width + $row_gap}]
        foreach net {VDDP1 VSS VDDP2} {
            lassign [dict get $column_x $net] x1 x2
            rect via6 $x1 $s1 $x2 [expr {$s1 + $row_width}]
        }
        foreach net {TX1 TX2} {
            lassign [dict get $column_x $net] x1 x2
            rect via6 $x1 $d1 $x2 [expr {$d1 + $row_width}]
        }
    }
    dict create x $column_x high $high
}

# ----------------------------------------------------------------------------
# Cross-connected PMOS gates
# ----------------------------------------------------------------------------
# MP1's gate column reaches TX2's top column above the arrays, MP2's reaches
# TX1's below them, each through a pad stacked from metal3 to metal7.

proc swadt::tile::cross_gates {arrays columns column_x} {
    variable plan
    dict with plan {}
    set lowest [dict get $arrays lowest]
    set highest [dict get $arrays highest]
    foreach {switch net side} {MP1 TX2 top MP2 TX1 bottom} {
        lassign [dict get $columns $switch] x1 x2 low_row high_row
        lassign [dict get $column_x $net] c1 c2
        if {$side eq "top"} {
            set y1 [expr {$highest + $band}]
        } else {
            set y1 [expr {$lowest - $band - $pad}]
        }
        set y2 [expr {$y1 + $pad}]
        set join [expr {$side eq "top" ? $high_row - 0.5 : $low_row + 0.5}]
        rect metal3 $x1 [expr {min($join, $y1)}] $x2 [expr {max($join, $y2)}]
        set pad_x [expr {($c1 + $c2) / 2.0 - $pad / 2.0}]
        rect metal3 [expr {min($x1, $pad_x)}] $y1 [expr {max($x2, $pad_x + $pad)}] $y2
        foreach metal {metal4 metal5 metal6} {
            rect $metal $pad_x $y1 [expr {$pad_x + $pad}] $y2
        }
        foreach via {via3 via4} {
            rect $via [expr {$pad_x + 0.3}] [expr {$y1 + 0.3}] [expr {$pad_x + $pad - 0.3}] [expr {$y2 - 0.3}]
        }
        rect via5 [expr {$pad_x + 0.5}] [expr {$y1 + 0.5}] [expr {$pad_x + $pad - 0.5}] [expr {$y2 - 0.5}]
        rect via6 $pad_x $y1 [expr {$pad_x + $pad}] $y2
    }
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# Supplies and drains on their metal7 columns, NMOS gates on the metal2 gate
# rows between each NMOS array and its column.

proc swadt::tile::bridge_ports {arrays columns top_columns} {
    variable plan
    set pad [dict get $plan pad]
    set high [dict get $top_columns high]
    dict for {net span} [dict get $top_columns x] {
        port_label $net metal7 [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}] [expr {$high + $pad / 2.0}]
    }
    foreach {net switch} {NT1 MN1 NT2 MN2} {
        lassign [dict get $columns $switch] x1 x2 low_row
        set span [dict get $arrays $switch span]
        set leaf [dict get $arrays $switch leaf]
        set x [expr {$switch eq "MN1" ? ($x2 + [lindex $span 0]) / 2.0 : ($x1 + [lindex $span 1]) / 2.0}]
        port_label $net metal2 $x [expr {$low_row + [dict get $leaf gate_row] / 2.0}]
    }
}

# ----------------------------------------------------------------------------
# Bridge
# ----------------------------------------------------------------------------

proc swadt::tile::bridge {} {
    set folder [dict get $::tile out]
    file mkdir $folder
    foreach name {pfinger nfinger bridge} {
        file delete -force [file join $folder $name.mag]
    }
    addpath $folder

    set pleaf [leaf pfinger p [dict get $::tile pmos_length] [dict get $::tile pmos_width] $folder]
    set nleaf [leaf nfinger n [dict get $::tile nmos_length] [dict get $::tile nmos_width] $folder]

    load bridge -silent
    set arrays  [arrays $pleaf $nleaf [dict get $::tile pmos_leaves] [dict get $::tile nmos_leaves]]
    gate_rows $arrays
    set columns [gate_columns $arrays]
    set rowset  [metal_rows $arrays]
    set top     [metal_columns $arrays $rowset]
    cross_gates $arrays $columns [dict get $top x]
    bridge_ports $arrays $columns $top

    select top cell
    save [file join $folder bridge]
    return [box values]
}
