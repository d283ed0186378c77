# ============================================================================
# tile.tcl   bridge tiling from power leaves, Magic Tcl
# ============================================================================
# Run inside Magic with the kit's magicrc. The caller sets ::tile, a dict
# with root, out, pmos_leaves, nmos_leaves, pmos_width, pmos_length,
# nmos_width and nmos_length (microns), and optionally pmos_end and nmos_end
# (1 where a switch ends in a one-stripe leaf).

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
    column_reach   2.2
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

# The label sits on a small square of its own layer, so that the port is
# drawn in the top cell even where the metal under it belongs to a leaf.
proc swadt::tile::port_label {text layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    box values ${x}um ${y}um ${x}um ${y}um
    label $text c $layer
    port make
}

# ----------------------------------------------------------------------------
# Leaves
# ----------------------------------------------------------------------------

proc swadt::tile::leaf {name type length width folder {cuts {}} {stripes 2}} {
    load $name -silent
    set geometry [swadt::leaf::draw [dict merge \
        [dict create type $type length $length width $width stripes $stripes] $cuts]]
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

# Place a one-stripe leaf with its origin at x. At the left end of an array
# it is mirrored, so that its source abuts the next leaf and its drain ends
# the array.
proc swadt::tile::place_end {name geometry side x y} {
    lassign [dict get $geometry bbox] llx lly urx
    if {$side eq "left"} {
        set left [expr {$x + [dict get $geometry pitch] - $urx}]
        box values ${left}um [expr {$y + $lly}]um ${left}um [expr {$y + $lly}]um
        getcell $name h
    } else {
        box values [expr {$x + $llx}]um [expr {$y + $lly}]um [expr {$x + $llx}]um [expr {$y + $lly}]um
        getcell $name
    }
}

# ----------------------------------------------------------------------------
# Leaf arrays
# ----------------------------------------------------------------------------
# The four switches in a row, MP1 MN1 MN2 MP2, centred on one horizontal
# axis. Returns a dict of each switch's span, leaf geometry, vertical offset,
# the side of its gate column and its one-stripe leaf ({side geometry}, or
# empty), with the lowest and highest gate rows.
#
# A one-stripe leaf ends its array on the side away from the switches of
# the other type (the outer end of a PMOS, the inner end of an NMOS), so
# that no drain end faces a switch of the other type, and the bridge stays
# mirrored.

proc swadt::tile::arrays {pleaf nleaf pcount ncount {pend {}} {nend {}}} {
    variable plan
    set gap [dict get $plan array_gap]
    set height [expr {max([dict get $pleaf width], [dict get $nleaf width])}]
    set py [expr {($height - [dict get $pleaf width]) / 2.0}]
    set ny [expr {($height - [dict get $nleaf width]) / 2.0}]

    set arrays [dict create]
    set x 0.0
    foreach {switch name leaf count y side end_name end_leaf end_side} [list \
            MP1 pfinger $pleaf $pcount $py left  pfinger_end $pend left \
            MN1 nfinger $nleaf $ncount $ny left  nfinger_end $nend right \
            MN2 nfinger $nleaf $ncount $ny right nfinger_end $nend left \
            MP2 pfinger $pleaf $pcount $py right pfinger_end $pend right] {
        set start $x
        set end {}
        if {$end_leaf ne ""} {
            set end [list $end_side $end_leaf]
        }
        if {[lindex $end 0] eq "left"} {
            place_end $end_name $end_leaf left $x $y
            set x [expr {$x + [dict get $end_leaf pitch]}]
        }
        set span [place_row $name $leaf $count $x $y]
        if {[lindex $end 0] eq "right"} {
            place_end $end_name $end_leaf right [lindex $span 1] $y
            lset span 1 [expr {[lindex $span 1] + [dict get $end_leaf pitch]}]
        }
        lset span 0 $start
        dict set arrays $switch [dict create span $span leaf $leaf y $y side $side end $end]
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
# ends included) and of its drain stripes, each as {x1 x2}. A one-stripe
# leaf, end {side geometry}, turns the half source at its side into a whole
# one and adds its drain at the end.

proc swadt::tile::straps {span leaf {end {}}} {
    lassign $span left right
    lassign $end end_side end_leaf
    if {$end_side eq "left"} {
        set left [expr {$left + [dict get $end_leaf pitch]}]
    } elseif {$end_side eq "right"} {
        set right [expr {$right - [dict get $end_leaf pitch]}]
    }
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

    if {$end_side eq "left"} {
        lset sources 0 [list [expr {$left - [dict get $end_leaf source_end]}] [expr {$left + $edge}]]
        set drains [linsert $drains 0 [list [expr {$left - [dict get $end_leaf drain_right]}] \
            [expr {$left - [dict get $end_leaf drain_left]}]]]
    } elseif {$end_side eq "right"} {
        lset sources end [list [expr {$right - $edge}] [expr {$right + [dict get $end_leaf source_end]}]]
        lappend drains [list [expr {$right + [dict get $end_leaf drain_left]}] \
            [expr {$right + [dict get $end_leaf drain_right]}]]
    }
    list $sources $drains
}

# ----------------------------------------------------------------------------
# Top metal rows and columns
# ----------------------------------------------------------------------------
# Metal6 rows cross the switches, source rows and drain rows in turn, each
# with via stacks onto its own straps. Metal7 columns, one a net, take the
# rows to the ports. Returns the row set {start period rows} and the columns.

proc swadt::tile::row_set {bottom top} {
    variable plan
    dict with plan {}
    set period [expr {2 * ($row_width + $row_gap)}]
    set rows [expr {int(($top - $bottom) / $period)}]
    set start [expr {$bottom + ($top - $bottom - $rows * $period + $row_gap) / 2.0}]
    list $start $period $rows
}

# Source strap cuts of a leaf of the given width at height offset in the
# arrays, one at the middle of every drain row between two source rows
# that both cross the leaf, so that every piece keeps a via stack.
proc swadt::tile::strap_cuts {rowset offset width} {
    variable plan
    set row [dict get $plan row_width]
    lassign $rowset start period rows
    set cuts {}
    for {set index 0} {$index < $rows - 1} {incr index} {
        set below [expr {$start + $index * $period + $row / 2.0 - $offset}]
        set above [expr {$below + $period}]
        if {$below > $row / 2.0 && $above < $width - $row / 2.0} {
            lappend cuts [expr {$below + $period / 2.0}]
        }
    }
    dict create source_cuts $cuts
}

proc swadt::tile::metal_rows {arrays} {
    variable plan
    dict with plan {}
    lassign [row_set [dict get $arrays bottom] [dict get $arrays top]] start period rows

    foreach switch [switches] {
        dict with arrays $switch {}
        lassign [straps $span $leaf $end] sources($switch) drains($switch)
    }
    set mp1 [dict get $arrays MP1 span]
    set mn1 [dict get $arrays MN1 span]
    set mn2 [dict get $arrays MN2 span]
    set mp2 [dict get $arrays MP2 span]
    set source_rows [list \
        $mp1 $sources(MP1) \
        [list [lindex $mn1 0] [lindex $mn2 1]] [concat $sources(MN1) $sources(MN2)] \
        $mp2 $sources(MP2)]
    # Each switch has drain rows of its own, so that no row joins the
    # drains of two switches and the extracted drain nets reduce to few
    # nodes.
    set drain_rows [list \
        $mp1 $drains(MP1) $mn1 $drains(MN1) $mn2 $drains(MN2) $mp2 $drains(MP2)]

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
    # A drain column reaches at least column_reach over its NMOS's drain
    # rows, so that a switch of few leaves, whose middle less half the gap
    # lies short of its rows, still gets its via6; VSS keeps the gap.
    set tx1_end [expr {max([dict get $centre MN1] - $half,
        [lindex [dict get $arrays MN1 span] 0] - $row_over + $column_reach)}]
    set tx2_start [expr {min([dict get $centre MN2] + $half,
        [lindex [dict get $arrays MN2 span] 1] + $row_over - $column_reach)}]
    set vss [list [expr {max([dict get $centre MN1] + $half, $tx1_end + $top_column_gap)}] \
        [expr {min([dict get $centre MN2] - $half, $tx2_start - $top_column_gap)}]]
    if {[lindex $vss 1] - [lindex $vss 0] < $column_reach} {
        error "bridge: the VSS column between the NMOS switches is narrower than $column_reach um"
    }
    # A supply column is at least column_reach wide as well, and grows
    # outwards past the end of a PMOS switch of few leaves.
    set vddp1_end [expr {[dict get $centre MP1] - $half}]
    set vddp2_start [expr {[dict get $centre MP2] + $half}]
    set column_x [dict create \
        VDDP1 [list [expr {min([lindex [dict get $arrays MP1 span] 0], $vddp1_end - $column_reach)}] $vddp1_end] \
        TX1   [list [expr {[dict get $centre MP1] + $half}] $tx1_end] \
        VSS   $vss \
        TX2   [list $tx2_start [expr {[dict get $centre MP2] - $half}]] \
        VDDP2 [list $vddp2_start [expr {max([lindex [dict get $arrays MP2 span] 1], $vddp2_start + $column_reach)}]]]
    set low [expr {[dict get $arrays lowest] - $band - $pad}]
    set high [expr {[dict get $arrays highest] + $band + $pad}]
    dict for {net span} $column_x {
        rect metal7 [lindex $span 0] $low [lindex $span 1] [expr {$high + $pad}]
    }
    # Vias only where a column crosses a row of its own net, since a via
    # over the gap between two drain rows would join them in metal6.
    set joins [dict create \
        VDDP1 {source MP1 MP1} VSS {source MN1 MN2} VDDP2 {source MP2 MP2} \
        TX1 {drain MP1 MP1 drain MN1 MN1} TX2 {drain MN2 MN2 drain MP2 MP2}]
    for {set index 0} {$index < $rows} {incr index} {
        set s1 [expr {$start + $index * $period}]
        set d1 [expr {$s1 + $row_width + $row_gap}]
        dict for {net rows_of_net} $joins {
            lassign [dict get $column_x $net] x1 x2
            foreach {kind first last} $rows_of_net {
                set y [expr {$kind eq "source" ? $s1 : $d1}]
                set left [expr {max($x1, [lindex [dict get $arrays $first span] 0] - $row_over)}]
                set right [expr {min($x2, [lindex [dict get $arrays $last span] 1] + $row_over)}]
                # a column cut to exactly column_reach may come out a rounding short
                if {$right - $left < $column_reach - 0.001} {
                    error "bridge: the $net column meets the $kind rows of $first over less than $column_reach um"
                }
                rect via6 $left $y $right [expr {$y + $row_width}]
            }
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
    set ports [dict create]
    dict for {net span} [dict get $top_columns x] {
        dict set ports $net [list metal7 [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}] \
            [expr {$high + $pad / 2.0}]]
    }
    foreach {net switch} {NT1 MN1 NT2 MN2} {
        lassign [dict get $columns $switch] x1 x2 low_row
        set span [dict get $arrays $switch span]
        set leaf [dict get $arrays $switch leaf]
        set x [expr {$switch eq "MN1" ? ($x2 + [lindex $span 0]) / 2.0 : ($x1 + [lindex $span 1]) / 2.0}]
        dict set ports $net [list metal2 $x [expr {$low_row + [dict get $leaf gate_row] / 2.0}]]
    }
    dict for {net place} $ports {
        port_label $net {*}$place
    }
    return $ports
}

# ----------------------------------------------------------------------------
# Bridge
# ----------------------------------------------------------------------------

proc swadt::tile::bridge {} {
    set folder [dict get $::tile out]
    file mkdir $folder
    foreach name {pfinger nfinger pfinger_end nfinger_end bridge} {
        file delete -force [file join $folder $name.mag]
    }
    addpath $folder

    # rows first, because each source strap is cut between two source rows
    set pwidth [dict get $::tile pmos_width]
    set nwidth [dict get $::tile nmos_width]
    set height [expr {max($pwidth, $nwidth)}]
    set rowset [row_set 0.0 $height]
    set pcuts [strap_cuts $rowset [expr {($height - $pwidth) / 2.0}] $pwidth]
    set ncuts [strap_cuts $rowset [expr {($height - $nwidth) / 2.0}] $nwidth]
    set pleaf [leaf pfinger p [dict get $::tile pmos_length] $pwidth $folder $pcuts]
    set nleaf [leaf nfinger n [dict get $::tile nmos_length] $nwidth $folder $ncuts]
    set pend {}
    set nend {}
    if {[dict exists $::tile pmos_end] && [dict get $::tile pmos_end]} {
        set pend [leaf pfinger_end p [dict get $::tile pmos_length] $pwidth $folder $pcuts 1]
    }
    if {[dict exists $::tile nmos_end] && [dict get $::tile nmos_end]} {
        set nend [leaf nfinger_end n [dict get $::tile nmos_length] $nwidth $folder $ncuts 1]
    }

    load bridge -silent
    set arrays  [arrays $pleaf $nleaf [dict get $::tile pmos_leaves] [dict get $::tile nmos_leaves] \
        $pend $nend]
    gate_rows $arrays
    set columns [gate_columns $arrays]
    set rowset  [metal_rows $arrays]
    set top     [metal_columns $arrays $rowset]
    cross_gates $arrays $columns [dict get $top x]
    set ports [bridge_ports $arrays $columns $top]

    # features that the central block connects to
    variable plan
    variable bridge_geometry
    set mn1 [dict get $arrays MN1]
    set row [expr {[dict get $mn1 y] + [dict get $mn1 leaf row_low] + [dict get $mn1 leaf gate_row] / 2.0}]
    set bridge_geometry [dict create \
        MN1 [dict get $mn1 span] \
        MN2 [dict get $arrays MN2 span] \
        gate_row $row \
        band_low [expr {[dict get $arrays lowest] - [dict get $plan band] - [dict get $plan pad]}] \
        TX1 [dict get $top x TX1] \
        TX2 [dict get $top x TX2] \
        VSS [dict get $top x VSS] \
        ports $ports]

    select top cell
    save [file join $folder bridge]
    return [box values]
}

# ----------------------------------------------------------------------------
# Controller leaves
# ----------------------------------------------------------------------------
# Each leaf is drawn once, from the logic catalog of gates.tcl or by its own
# procedure in analog.tcl, and returns its width, height and pin places.

set swadt::tile::channel_plan {
    track_pitch 0.70
    track_width 0.30
    track_gap   0.90
    track_low   1.00
    via         0.20
    stub        0.30
}

proc swadt::tile::leaf_cells {folder leaves} {
    set cells [dict create]
    foreach leaf $leaves {
        file delete -force [file join $folder $leaf.mag]
        if {[dict exists $swadt::row::catalog $leaf]} {
            set geometry [swadt::row::gate $leaf [dict get $swadt::row::catalog $leaf]]
        } elseif {[llength [info commands ::swadt::row::$leaf]]} {
            set geometry [swadt::row::$leaf $leaf]
        } else {
            error "no drawing for leaf $leaf"
        }
        if {![dict exists $geometry height]} {
            dict set geometry height [dict get $swadt::row::rules height]
        }
        select top cell
        dict set geometry bbox [box values]
        save [file join $folder $leaf]
        dict set cells $leaf $geometry
    }
    return $cells
}

# ----------------------------------------------------------------------------
# One row of leaves
# ----------------------------------------------------------------------------
# Places the instances side by side from (x, y) in their netlist order and
# returns {inst leaf x} of each, with the row's right end.

# Places a leaf with its origin at (x, y).
proc swadt::tile::put {cells leaf x y} {
    lassign [dict get $cells $leaf bbox] llx lly
    box values [expr {$x + $llx}]um [expr {$y + $lly}]um [expr {$x + $llx}]um [expr {$y + $lly}]um
    getcell $leaf
}

proc swadt::tile::leaf_row {instances cells x y} {
    set placed {}
    foreach instance $instances {
        lassign $instance name leaf
        put $cells $leaf $x $y
        lappend placed [list $name $leaf $x]
        set x [expr {$x + [dict get $cells $leaf width]}]
    }
    list $placed $x
}

# Pin places along a row, {net {x ...}}, without the rails.
proc swadt::tile::row_nets {instances placed cells rails} {
    set nets [dict create]
    foreach instance $instances place $placed {
        lassign $instance name leaf pins
        set x [lindex $place 2]
        dict for {port net} $pins {
            if {$net in $rails} {
                continue
            }
            if {![dict exists $cells $leaf pins $port]} {
                error "leaf $leaf has no pin $port for $name"
            }
            dict lappend nets $net [expr {$x + [dict get $cells $leaf pins $port]}]
        }
    }
    return $nets
}

# ----------------------------------------------------------------------------
# Channel above a row
# ----------------------------------------------------------------------------
# Each net gets a metal3 track over its places. A place on the row takes a
# metal2 stub from the row's top up to the track. A place in risers takes a
# metal4 riser instead, from the track to the given height: up to the
# channel's top edge for a net that leaves, or down to a loop filter under
# the row. Returns {net {track_y left right}} and the channel's top edge.

proc swadt::tile::channel {nets risers y} {
    variable channel_plan
    dict with channel_plan {}
    set assigned [swadt::route::tracks $nets $track_gap]
    set count [expr {[tcl::mathfunc::max -1 {*}[dict values $assigned]] + 1}]
    set top [expr {$y + $track_low + $count * $track_pitch + $track_low}]
    set result [dict create]
    set half [expr {$track_width / 2.0}]
    set v [expr {$via / 2.0}]
    dict for {net places} $nets {
        set ty [expr {$y + $track_low + [dict get $assigned $net] * $track_pitch}]
        set middle [expr {$ty + $half}]
        set left [tcl::mathfunc::min {*}$places]
        set right [tcl::mathfunc::max {*}$places [expr {$left + $track_width}]]
        rect metal3 [expr {$left - $half}] $ty [expr {$right + $half}] [expr {$ty + $track_width}]
        foreach x $places {
            set riser {}
            if {[dict exists $risers $net]} {
                set riser [lsearch -inline -index 0 -real [dict get $risers $net] $x]
            }
            if {$riser ne ""} {
                set end [lindex $riser 1]
                if {$end eq "top"} {
                    set end $top
                }
                set width [expr {max($track_width, [lindex $riser 2])}]
                rect metal4 [expr {$x - $width / 2.0}] [expr {min($ty, $end)}] [expr {$x + $width / 2.0}] \
                    [expr {max($ty + $track_width, $end)}]
                rect via3 [expr {$x - $v}] [expr {$middle - $v}] [expr {$x + $v}] [expr {$middle + $v}]
            } else {
                rect metal2 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$ty + $track_width}]
                rect via2 [expr {$x - $v}] [expr {$middle - $v}] [expr {$x + $v}] [expr {$middle + $v}]
            }
        }
        dict set result $net [list $ty $left $right]
    }
    list $result $top
}

# ----------------------------------------------------------------------------
# Controller cell
# ----------------------------------------------------------------------------
# The leaves stand in one row in netlist order. A leaf on the gate-drive
# supply stands apart from its neighbours on VDDC by supply_gap, and the VSS
# rail is cut there too: the gate buffers return the NMOS gate charge
# through their own ground run, which would otherwise lift the
# controller's ground by a few hundred mV at each gate edge. Each loop
# filter is a line of cf_unit under the row (filter_line). Nets that leave
# the controller run on past the row's right end, each to a metal4 riser up
# to the channel's top edge. Returns the places that the assembly needs, in
# the cell's coordinates.

set swadt::tile::ctrl_plan {
    supply_gap   3.0
    exit_first   3.0
    exit_pitch   2.5
    exit_width   0.6
    rails        {VDDC VSS VDRV}
}

proc swadt::tile::controller {name instances cells exits} {
    variable ctrl_plan
    variable filter_plan
    dict with ctrl_plan {}
    set height [dict get $swadt::row::rules height]
    set rail [dict get $swadt::row::rules rail]

    set folder [dict get $::tile out]
    file delete -force [file join $folder $name.mag]
    load $name -silent
    set row {}
    set filters [dict create]
    foreach instance $instances {
        if {[lindex $instance 1] eq "cf_unit"} {
            dict lappend filters [dict get [lindex $instance 2] PLUS] $instance
        } else {
            lappend row $instance
        }
    }

    # leaves, the gate buffers on their own supply
    set x 0.0
    set split ""
    set placed {}
    set previous ""
    set supplies [dict create]
    foreach instance $row {
        lassign $instance inst leaf pins
        set supply [expr {[dict exists $pins VDRV] ? "VDRV" : "VDDC"}]
        if {$previous ne "" && $supply ne $previous} {
            set split $x
            set x [expr {$x + $supply_gap}]
        }
        put $cells $leaf $x 0.0
        lappend placed [list $inst $leaf $x]
        if {![dict exists $supplies $supply]} {
            dict set supplies $supply [expr {$x + 1.0}]
        }
        set x [expr {$x + [dict get $cells $leaf width]}]
        set previous $supply
    }
    set right $x
    set nets [row_nets $row $placed $cells $rails]

    # exits past the row's right end
    set risers [dict create]
    set exit_x [dict create]
    set index 0
    foreach net $exits {
        if {![dict exists $nets $net]} {
            error "controller: no pin of exit net $net"
        }
        set place [expr {$right + $exit_first + $index * $exit_pitch}]
        dict lappend nets $net $place
        dict lappend risers $net [list $place top $exit_width]
        dict set exit_x $net $place
        incr index
    }

    # loop filters under the row, one line each
    set lines [filter_places $filters $row $placed $cells $nets]
    set arrays [dict create]
    dict for {net line} $lines {
        lassign $line x0 top riser drop
        set end [filter_line $cells [llength [dict get $filters $net]] $x0 $top $riser $drop]
        dict lappend nets $net $riser
        dict lappend risers $net [list $riser $end [dict get $filter_plan riser_width]]
        dict set arrays $net [list $x0 $top]
    }

    set result [channel $nets $risers $height]
    lassign $result tracks top
    dict for {net line} $lines {
        filter_landing [dict get $tracks $net] [lindex $line 2]
    }
    select top cell
    save [file join $folder $name]
    dict create right $right top $top tracks $tracks exits $exit_x supplies $supplies \
        placed $placed arrays $arrays split $split
}

# ----------------------------------------------------------------------------
# Loop filter lines
# ----------------------------------------------------------------------------
# Each filter is one line of units under the row. Above the units, a bottom
# margin of Metal5 carries the bottom plate and a top margin the TopMetal1
# of the top plate. The bottom plate drops to a Metal4 strap under the line
# through a Via4 array at the line's last unit, and the strap drops to
# metal1 beside the VCDL that the filter controls, where a metal1 strap
# joins the VSS rail. The top plate drops through a TopVia1 array onto a
# Metal5 island in the top margin, from which the riser rises to the track.
#
# Magic's resistance extraction merges the device terminals of a tile only
# where they line up across the direction in which it computes the tile's
# current. The units of a line share the assembly's x after the turn, so the
# bottom plates extract as one node as long as a contact spans the last unit,
# which is the unit that comes first in the assembly's y. That is why the
# Via4 array sits there and not beside the VCDL. The TopMetal1 sheet has no
# such case, so each unit's top plate extracts as a node of its own, about
# 12 mOhm from the next.

set swadt::tile::filter_plan {
    gap          2.0
    line_gap     2.0
    top_tap      5.0
    bottom_tap   3.0
    island       3.0
    top_via      2.6
    riser_width  2.0
    riser_offset 2.0
    drop_offset  4.0
    drop_via     2.2
    drop_pad     2.6
    strap        3.0
    clear        1.5
}

# x0, top edge, riser and drop of each filter's line, the filter of the
# rightmost VCDL nearest the row. A line starts clear of the risers and
# drops of the lines farther down, which pass left of it.
proc swadt::tile::filter_places {filters row placed cells nets} {
    variable filter_plan
    dict with filter_plan {}
    set pitch [dict get $cells cf_unit width]
    set tall [dict get $cells cf_unit height]
    set step [expr {$top_tap + $bottom_tap + $tall + $line_gap}]
    set row_end [tcl::mathfunc::max {*}[lmap place $placed {
        expr {[lindex $place 2] + [dict get $cells [lindex $place 1] width]}
    }]]

    # the VCDL that each filter controls
    set order {}
    dict for {net units} $filters {
        set vcdl ""
        foreach instance $row place $placed {
            lassign $instance inst leaf pins
            if {$leaf eq "vcdl" && [dict exists $pins vctrl] && [dict get $pins vctrl] eq $net} {
                set vcdl [expr {[lindex $place 2] + [dict get $cells vcdl pins vctrl]}]
            }
        }
        if {$vcdl eq ""} {
            error "controller: no vcdl leaf on the loop filter's net $net"
        }
        set riser [expr {[tcl::mathfunc::min {*}[dict get $nets $net]] + $riser_offset}]
        lappend order [list $net [expr {$vcdl - $drop_offset}] $riser]
    }

    set lines [dict create]
    set floor 0.0
    set line [expr {[llength $order] - 1}]
    foreach entry [lsort -real -index 1 $order] {
        lassign $entry net drop riser
        set length [expr {[llength [dict get $filters $net]] * $pitch}]
        set reach [expr {max($island, $drop_pad, $strap) / 2.0 + $clear}]
        set low [expr {min($riser, $drop) - $reach}]
        set high [expr {max($riser, $drop) + $reach}]
        set x0 [expr {max($floor, $high - $length)}]
        if {$x0 > $low || $x0 + $length < $high || $x0 + $length > $row_end} {
            error "controller: the line of [llength [dict get $filters $net]] units of $net does not\
                fit between x $floor and the row's end, with its riser at $riser and drop at $drop"
        }
        dict set lines $net [list $x0 [expr {-$gap - $line * $step}] $riser $drop]
        set floor $high
        incr line -1
    }
    return $lines
}

# One line of count units from x0 under the top edge top. Returns the y of
# the island that the riser comes down to.
proc swadt::tile::filter_line {cells count x0 top riser drop} {
    variable filter_plan
    dict with filter_plan {}
    set rail [dict get $swadt::row::rules rail]
    set pitch [dict get $cells cf_unit width]
    set tall [dict get $cells cf_unit height]
    set x1 [expr {$x0 + $count * $pitch}]
    set margin [expr {$top - $top_tap}]
    set low [expr {$margin - $bottom_tap - $tall}]
    for {set index 0} {$index < $count} {incr index} {
        put $cells cf_unit [expr {$x0 + $index * $pitch}] $low
    }

    # margins and the Metal4 strap
    rect metal6 $x0 $low $x1 $top
    rect metal5 $x0 $low $x1 $margin
    rect metal4 $x0 $low $x1 $margin

    # bottom plate to the strap at the last unit, the strap to the rail
    set middle [expr {$margin - $bottom_tap / 2.0}]
    set last [expr {$x1 - $pitch / 2.0}]
    set half [expr {$drop_via / 2.0}]
    rect via4 [expr {$last - $half}] [expr {$middle - $half}] [expr {$last + $half}] [expr {$middle + $half}]
    for {set level 1} {$level < 4} {incr level} {
        rect via$level [expr {$drop - $half}] [expr {$middle - $half}] [expr {$drop + $half}] \
            [expr {$middle + $half}]
        set pad [expr {$drop_pad / 2.0}]
        foreach metal [list $level [expr {$level + 1}]] {
            rect metal$metal [expr {$drop - $pad}] [expr {$middle - $pad}] [expr {$drop + $pad}] \
                [expr {$middle + $pad}]
        }
    }
    rect metal1 [expr {$drop - $strap / 2.0}] $middle [expr {$drop + $strap / 2.0}] $rail

    # top plate to the island
    set y [expr {$top - $top_tap / 2.0}]
    set half [expr {$island / 2.0}]
    rect metal5 [expr {$riser - $half}] [expr {$y - $half}] [expr {$riser + $half}] [expr {$y + $half}]
    rect metal4 [expr {$riser - $half}] [expr {$y - $half}] [expr {$riser + $half}] [expr {$y + $half}]
    set half [expr {$top_via / 2.0}]
    rect via4 [expr {$riser - $half}] [expr {$y - $half}] [expr {$riser + $half}] [expr {$y + $half}]
    rect via5 [expr {$riser - $half}] [expr {$y - $half}] [expr {$riser + $half}] [expr {$y + $half}]
    return $y
}

# The riser lands on its track through a row of Via3 cuts under a metal4
# strap that runs along the track to its left end, where the port is.
proc swadt::tile::filter_landing {track riser} {
    variable channel_plan
    variable filter_plan
    lassign $track y left
    set width [dict get $channel_plan track_width]
    set right [expr {$riser + [dict get $filter_plan riser_width] / 2.0}]
    set middle [expr {$y + $width / 2.0}]
    rect metal4 [expr {$left - $width / 2.0}] $y $right [expr {$y + $width}]
    rect via3 [expr {$left - 0.1}] [expr {$middle - 0.1}] [expr {$right - 0.1}] [expr {$middle + 0.1}]
}

# Vias from metal level high down to metal level low at (x, y), a pad on
# each metal.
proc swadt::tile::stack_down {x y high {low 1}} {
    for {set level $low} {$level < $high} {incr level} {
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        foreach metal [list metal$level metal[expr {$level + 1}]] {
            rect $metal [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}

# ----------------------------------------------------------------------------
# Central block
# ----------------------------------------------------------------------------
# The controller stands turned by 90 degrees to the left of the bridge, its
# channel facing it and its exits below the bridge's bottom edge. From each
# exit a metal5 run leads under the bridge to a metal4 riser: the NMOS
# gates land on their bottom gate rows, TX1 on its cross-gate pad and TX2
# and VSS on stacks under their top metal columns. In the controller's
# frame (x, y) maps to (y + dx, dy - x).

set swadt::tile::block_plan {
    gap          4.0
    exit_y      -8.0
    vss_y      -18.0
    quiet_gap    5.0
    strap_y     -1.3
    strap_half   0.4
    riser        0.6
    ground       3.0
    gate_inset   1.6
    gate_half    0.25
    stack        3.0
}

proc swadt::tile::turned {dx dy x y} {
    list [expr {$y + $dx}] [expr {$dy - $x}]
}

proc swadt::tile::ccbridge {instances cells} {
    variable plan
    variable block_plan
    dict with block_plan {}
    set folder [dict get $::tile out]
    set exits {NT1 NT2 TX1 TX2}

    # bridge and controller cells
    set bridge_box [bridge]
    set ctrl [controller ctrl $instances $cells $exits]
    set first [dict get $ctrl exits NT1]
    set rail [dict get $swadt::row::rules rail]
    variable bridge_geometry
    set geometry $bridge_geometry

    # VSS rail of the buffers on past the exits, for their ground run, and
    # the controller's rail from the supply gap under the row to its own
    load ctrl -silent
    set ground [expr {$first + $exit_y - $vss_y}]
    set tail [expr {$ground + $stack}]
    rect metal1 [dict get $ctrl right] 0 $tail $rail
    set split [dict get $ctrl split]
    if {$split eq ""} {
        error "ccbridge: the controller has no gate buffers apart on VDRV"
    }
    set quiet [expr {$ground + $quiet_gap}]
    set strap [expr {$strap_y - $strap_half}]
    rect metal1 $split 0 [expr {$split + 0.8}] $rail
    stack_down [expr {$split + 0.4}] [expr {$rail / 2.0}] 2
    rect metal2 [expr {$split + 0.2}] $strap [expr {$split + 0.6}] [expr {$rail / 2.0}]
    rect metal2 [expr {$split + 0.2}] $strap $quiet [expr {$strap_y + $strap_half}]
    select top cell
    set ctrl_box [box values]
    save [file join $folder ctrl]

    file delete -force [file join $folder ccbridge.mag]
    load ccbridge -silent
    lassign $bridge_box bx1 by1
    box values ${bx1}um ${by1}um ${bx1}um ${by1}um
    getcell bridge
    set dx [expr {$bx1 - $gap - [dict get $ctrl top]}]
    set dy [expr {$first + $exit_y}]
    lassign $ctrl_box cx1 cy1 cx2 cy2
    box values [expr {$cy1 + $dx}]um [expr {$dy - $cx2}]um [expr {$cy1 + $dx}]um [expr {$dy - $cx2}]um
    getcell ctrl 90

    # bridge features from its floorplan
    set edge [expr {[dict get $ctrl top] + $dx}]
    set band [dict get $geometry band_low]
    set targets [dict create \
        NT1 [list [expr {[lindex [dict get $geometry MN1] 0] + $gate_inset}] [dict get $geometry gate_row] gate] \
        NT2 [list [expr {[lindex [dict get $geometry MN2] 1] - $gate_inset}] [dict get $geometry gate_row] gate] \
        TX1 [list [expr {([lindex [dict get $geometry TX1] 0] + [lindex [dict get $geometry TX1] 1]) / 2.0}] \
            [expr {$band + $stack / 2.0}] pad] \
        TX2 [list [expr {[lindex [dict get $geometry TX2] 1] - $stack}] $band stack]]
    foreach net $exits {
        lassign [turned $dx $dy [dict get $ctrl exits $net] 0] - y
        lassign [dict get $targets $net] x ty kind
        run_to [expr {$edge - 0.3}] $y $x $ty $kind
    }

    # grounds: the buffers' rail and the controller's strap, each to a stack
    # under the VSS column
    set vss [expr {([lindex [dict get $geometry VSS] 0] + [lindex [dict get $geometry VSS] 1]) / 2.0}]
    lassign [turned $dx $dy $ground [expr {$rail / 2.0}]] rx ry
    stack_up $rx $ry 1 5 1
    run_to $rx $ry $vss $band stack 1
    lassign [turned $dx $dy [expr {$quiet - 1.2}] $strap_y] rx ry
    stack_up $rx $ry 2 5 1
    run_to $rx $ry $vss $band stack 1

    # ports
    foreach net {CLK RSTN VCTRL1 VCTRL2} {
        lassign [dict get $ctrl tracks $net] ty left
        lassign [turned $dx $dy $left [expr {$ty + 0.15}]] px py
        port_label $net metal3 $px $py
    }
    set height [dict get $swadt::row::rules height]
    foreach net {VDDC VDRV} {
        lassign [turned $dx $dy [dict get $ctrl supplies $net] [expr {$height - $rail / 2.0}]] px py
        port_label $net metal1 $px $py
    }
    # VSS is labelled on the stack where both ground runs meet the bridge's
    # column, so that the extracted controller ground joins the bridge's
    # only at the port node.
    dict set geometry ports VSS [list metal7 $vss [expr {$band + [dict get $block_plan stack] / 2.0}]]
    dict for {net place} [dict get $geometry ports] {
        port_label $net {*}$place
    }

    select top cell
    save [file join $folder ccbridge]
    return [box values]
}

# A metal5 run at y from x1 to x2, then a metal4 riser at x2 up to the
# target y: onto a gate row (down to metal2), into a pad's metal4, or into
# a stack up to the top metal column. A wide run carries ground current on
# via arrays.
proc swadt::tile::run_to {x1 y x2 target kind {wide 0}} {
    variable block_plan
    set half [expr {[dict get $block_plan [expr {$wide ? "ground" : "riser"}]] / 2.0}]
    set stack [dict get $block_plan stack]
    set cut [expr {$wide ? 0.6 : 0.1}]
    rect metal5 [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] \
        [expr {$y + $half}]
    rect via4 [expr {$x1 - $cut}] [expr {$y - $cut}] [expr {$x1 + $cut}] [expr {$y + $cut}]
    rect via4 [expr {$x2 - $cut}] [expr {$y - $cut}] [expr {$x2 + $cut}] [expr {$y + $cut}]
    switch -- $kind {
        gate {
            # The gate row's via1 strip fills its metal2, and anything painted
            # over it in Magic would cut the strip, so the vias land on a
            # metal2 tab that meets the row's lower edge.
            set edge [expr {$target - [dict get $block_plan gate_half]}]
            set land [expr {$edge - 0.6}]
            rect metal4 [expr {$x2 - $half}] [expr {$y - $half}] [expr {$x2 + $half}] [expr {$land + $half}]
            stack_down $x2 $land 4 2
            rect metal2 [expr {$x2 - 0.2}] [expr {$land - 0.2}] [expr {$x2 + 0.2}] $edge
            return
        }
        pad {
            rect metal4 [expr {$x2 - $half}] [expr {$y - $half}] [expr {$x2 + $half}] [expr {$target + $half}]
            return
        }
        stack {
            rect metal4 [expr {$x2 - $half}] [expr {$y - $half}] [expr {$x2 + $half}] [expr {$target + $stack}]
            stack_up $x2 [expr {$target + $stack / 2.0}] 4 7 $wide
            return
        }
    }
    error "run_to: unknown target $kind"
}

# Vias from metal level low up to high at (x, y), a pad on each metal. The
# top vias and metals take the sizes of the bridge's own stacks, and a wide
# stack takes via arrays below them too.
proc swadt::tile::stack_up {x y low high {wide 0}} {
    set cuts {1 0.2 2 0.2 3 0.2 4 0.2 5 2.0 6 3.0}
    set pads {1 0.5 2 0.5 3 0.5 4 0.5 5 3.0 6 3.0 7 3.0}
    if {$wide} {
        set cuts {1 1.2 2 1.2 3 1.2 4 1.2 5 2.0 6 3.0}
        set pads {1 1.6 2 1.6 3 1.6 4 1.6 5 3.0 6 3.0 7 3.0}
    }
    for {set level $low} {$level < $high} {incr level} {
        set size [expr {[dict get $cuts $level] / 2.0}]
        rect via$level [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]
        foreach metal [list $level [expr {$level + 1}]] {
            set pad [expr {[dict get $pads $metal] / 2.0}]
            if {$metal == 5 && $high <= 5} {
                set pad [expr {$wide ? 1.5 : 0.3}]
            }
            rect metal$metal [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        }
    }
}
