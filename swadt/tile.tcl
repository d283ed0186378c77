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
# Bridge
# ----------------------------------------------------------------------------

proc swadt::tile::bridge {} {
    variable plan
    dict with plan {}
    set folder [dict get $::tile out]
    file mkdir $folder
    foreach name {pfinger nfinger bridge} {
        file delete -force [file join $folder $name.mag]
    }
    addpath $folder

    set pleaf [leaf pfinger p [dict get $::tile pmos_length] [dict get $::tile pmos_width] $folder]
    set nleaf [leaf nfinger n [dict get $::tile nmos_length] [dict get $::tile nmos_width] $folder]
    set pcount [dict get $::tile pmos_leaves]
    set ncount [dict get $::tile nmos_leaves]

    load bridge -silent

    # arrays, centred on one horizontal axis
    set height [expr {max([dict get $pleaf width], [dict get $nleaf width])}]
    set py [expr {($height - [dict get $pleaf width]) / 2.0}]
    set ny [expr {($height - [dict get $nleaf width]) / 2.0}]
    set x 0.0
    set mp1 [place_row pfinger $pleaf $pcount $x $py]
    set x [expr {[lindex $mp1 1] + $array_gap}]
    set mn1 [place_row nfinger $nleaf $ncount $x $ny]
    set x [expr {[lindex $mn1 1] + $array_gap}]
    set mn2 [place_row nfinger $nleaf $ncount $x $ny]
    set x [expr {[lindex $mn2 1] + $array_gap}]
    set mp2 [place_row pfinger $pleaf $pcount $x $py]

    # gate rows in metal2 over the leaves' metal1 rows
    foreach {span leaf y} [list $mp1 $pleaf $py $mn1 $nleaf $ny $mn2 $nleaf $ny $mp2 $pleaf $py] {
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

    # side columns join each switch's top and bottom gate rows
    set columns [dict create]
    foreach {switch span leaf y side} [list MP1 $mp1 $pleaf $py left MN1 $mn1 $nleaf $ny left \
                                          MN2 $mn2 $nleaf $ny right MP2 $mp2 $pleaf $py right] {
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

    # top metal rows across the switches, sources and drains in turn
    set bottom [expr {min($py, $ny)}]
    set top [expr {max($py + [dict get $pleaf width], $ny + [dict get $nleaf width])}]
    set period [expr {2 * ($row_width + $row_gap)}]
    set rows [expr {int(($top - $bottom) / $period)}]
    set start [expr {$bottom + ($top - $bottom - $rows * $period + $row_gap) / 2.0}]
    set source_nets [list VDDP1 $mp1 VSS [list [lindex $mn1 0] [lindex $mn2 1]] VDDP2 $mp2]
    set drain_nets [list TX1 [list [lindex $mp1 0] [lindex $mn1 1]] TX2 [list [lindex $mn2 0] [lindex $mp2 1]]]
    set straps [list]
    foreach {span leaf} [list $mp1 $pleaf $mn1 $nleaf $mn2 $nleaf $mp2 $pleaf] {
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
        lappend straps $sources $drains
    }
    lassign $straps mp1_s mp1_d mn1_s mn1_d mn2_s mn2_d mp2_s mp2_d
    set source_straps [list [concat $mp1_s] [concat $mn1_s $mn2_s] [concat $mp2_s]]
    set drain_straps [list [concat $mp1_d $mn1_d] [concat $mn2_d $mp2_d]]

    for {set index 0} {$index < $rows} {incr index} {
        set s1 [expr {$start + $index * $period}]
        set d1 [expr {$s1 + $row_width + $row_gap}]
        foreach {net span} $source_nets strap_set $source_straps {
            row $s1 $span $strap_set
        }
        foreach {net span} $drain_nets strap_set $drain_straps {
            row $d1 $span $strap_set
        }
    }

    # top metal columns, one a net, with vias onto their own rows
    set centre [dict create]
    foreach {name span} [list mp1 $mp1 mn1 $mn1 mn2 $mn2 mp2 $mp2] {
        dict set centre $name [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
    }
    set half [expr {$top_column_gap / 2.0}]
    set column_x [dict create \
        VDDP1 [list [lindex $mp1 0] [expr {[dict get $centre mp1] - $half}]] \
        TX1   [list [expr {[dict get $centre mp1] + $half}] [expr {[dict get $centre mn1] - $half}]] \
        VSS   [list [expr {[dict get $centre mn1] + $half}] [expr {[dict get $centre mn2] - $half}]] \
        TX2   [list [expr {[dict get $centre mn2] + $half}] [expr {[dict get $centre mp2] - $half}]] \
        VDDP2 [list [expr {[dict get $centre mp2] + $half}] [lindex $mp2 1]]]
    set low [expr {min($py + [dict get $pleaf row_low], $ny + [dict get $nleaf row_low]) - $band - $pad}]
    set high [expr {max($py + [dict get $pleaf row_high], $ny + [dict get $nleaf row_high]) + $band + $pad}]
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

    # cross-connected pmos gates: MP1 to TX2 above, MP2 to TX1 below
    set lowest [expr {min($py + [dict get $pleaf row_low], $ny + [dict get $nleaf row_low])}]
    set highest [expr {max($py + [dict get $pleaf row_high], $ny + [dict get $nleaf row_high])}]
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

    # ports
    dict for {net span} $column_x {
        port_label $net metal7 [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}] [expr {$high + $pad / 2.0}]
    }
    foreach {net switch span leaf} [list NT1 MN1 $mn1 $nleaf NT2 MN2 $mn2 $nleaf] {
        lassign [dict get $columns $switch] x1 x2 low_row
        set x [expr {$switch eq "MN1" ? ($x2 + [lindex $span 0]) / 2.0 : ($x1 + [lindex $span 1]) / 2.0}]
        port_label $net metal2 $x [expr {$low_row + [dict get $leaf gate_row] / 2.0}]
    }

    select top cell
    save [file join $folder bridge]
    return [box values]
}
