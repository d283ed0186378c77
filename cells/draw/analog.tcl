# ============================================================================
# analog.tcl   controller analog leaves on the gate row, Magic Tcl
# ============================================================================

if {[info commands swadt::row::rails] eq ""} {
    source [file join [file dirname [info script]] gates.tcl]
}

# ----------------------------------------------------------------------------
# Analog values, microns
# ----------------------------------------------------------------------------
# Resistors are rows of straight rppd segments along x, below the n-well,
# joined at their heads in metal1. A head is contacted exactly 0.20 from
# the body, where the salicide block ends (Rppd.c). MIM plates follow the
# kit's cap_cmim.

set swadt::row::analog {
    res_width      1.00
    res_space      0.48
    res_bottom     1.30
    res_top       10.50
    res_rows       6
    route_low     10.20
    head           0.43
    head_cut       0.20
    head_metal     0.41
    mos_gap        0.70
    poly_bar       0.70
    pad_metal      0.40
    mim_margin     0.60
    mim_ring       0.20
    plate_inset    0.35
    top_via        0.62
    island         0.80
    island_space   0.30
    top_width      1.80
    contact_pitch  2.00
}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

# A poly contact at (x, y) with its metal1 pad.
proc swadt::row::poly_contact {x y} {
    variable rules
    set half [expr {[dict get $rules pad] / 2.0}]
    cut pc $x $y
    box_paint metal1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias from metal level low up to level high at (x, y), a pad on each metal.
proc swadt::row::stack {x y low high} {
    variable rules
    variable analog
    set v [expr {[dict get $rules via] / 2.0}]
    set p [expr {[dict get $analog pad_metal] / 2.0}]
    for {set level $low} {$level < $high} {incr level} {
        box_paint via$level [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
        foreach metal [list $level [expr {$level + 1}]] {
            box_paint metal$metal [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
        }
    }
}

# A row of cuts at y from x1 to x2, at most pitch apart.
proc swadt::row::cut_row {type y x1 x2 pitch} {
    variable rules
    set cut [dict get $rules cut]
    set count [expr {max(1, int(floor(($x2 - $x1 - $cut) / $pitch)) + 1)}]
    set first [expr {($x1 + $x2 - ($count - 1) * $pitch) / 2.0}]
    for {set index 0} {$index < $count} {incr index} {
        cut $type [expr {$first + $index * $pitch}] $y
    }
}

# A vertical metal1 strap of slot width at x.
proc swadt::row::strap {x y1 y2} {
    box_paint metal1 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
}

# A metal2 pin stub of any width from y to the top edge.
proc swadt::row::wide_pin {name x y width} {
    variable rules
    set height [dict get $rules height]
    set half [expr {$width / 2.0}]
    box_paint metal2 [expr {$x - $half}] [expr {$y - 0.2}] [expr {$x + $half}] $height
    port_at $name metal2 $x [expr {$height - 0.2}]
}

proc swadt::row::port_at {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# ----------------------------------------------------------------------------
# MOS chain
# ----------------------------------------------------------------------------
# A chain of vertical gates on one diffusion, left to right from x0. Items
# alternate slot nets and gates {length width ?span?}. A slot of net - takes
# no contact, and a gate is centred in its span (its length by default), so
# that the gates of an NMOS and a PMOS chain line up. NMOS grow up from
# base, PMOS down from it. Gates of unequal width step the diffusion in the
# middle of their shared slot, and its contacts cover the narrower side.
# Returns slot centres, gate boxes {x1 x2 y1 y2} and the right end.

proc swadt::row::chain {kind x0 base items} {
    variable rules
    dict with rules {}
    if {$kind eq "n"} {
        lassign {hvndiff hvnfet hvndc} diffusion fet contact
    } else {
        lassign {hvpdiff hvpfet hvpdc} diffusion fet contact
    }
    set nets [list]
    set gates [list]
    foreach {net gate} $items {
        lappend nets $net
        if {$gate ne ""} {
            lappend gates $gate
        }
    }

    # places
    set x $x0
    set starts [list]
    set boxes [list]
    foreach gate $gates {
        lassign $gate length width span
        if {$span eq ""} {
            set span $length
        }
        lappend starts $x
        set centre [expr {$x + $slot + $span / 2.0}]
        if {$kind eq "n"} {
            set y1 $base
            set y2 [expr {$base + $width}]
        } else {
            set y1 [expr {$base - $width}]
            set y2 $base
        }
        lappend boxes [list [expr {$centre - $length / 2.0}] [expr {$centre + $length / 2.0}] $y1 $y2]
        set x [expr {$x + $slot + $span}]
    }
    lappend starts $x
    set last [expr {[llength $boxes] - 1}]

    # diffusion
    for {set index 0} {$index <= $last} {incr index} {
        lassign [lindex $boxes $index] gx1 gx2 y1 y2
        set left [lindex $starts $index]
        set right [expr {[lindex $starts [expr {$index + 1}]] + $slot}]
        if {$index > 0} {
            set left [expr {$left + $slot / 2.0}]
        }
        if {$index < $last} {
            set right [expr {$right - $slot / 2.0}]
        }
        box_paint $diffusion $left $y1 $right $y2
    }

    # gates and end caps
    foreach box $boxes {
        lassign $box gx1 gx2 y1 y2
        box_paint $fet $gx1 $y1 $gx2 $y2
        box_paint poly $gx1 [expr {$y1 - $gate_end}] $gx2 $y1
        box_paint poly $gx1 $y2 $gx2 [expr {$y2 + $gate_end}]
    }

    # contacts
    set centres [list]
    for {set index 0} {$index <= $last + 1} {incr index} {
        set centre [expr {[lindex $starts $index] + $slot / 2.0}]
        lappend centres $centre
        if {[lindex $nets $index] ne "-"} {
            lassign [shared $boxes $index] y1 y2
            cut_column $contact $centre [expr {$y1 + 0.07}] [expr {$y2 - 0.07}]
        }
    }
    return [dict create slots $centres gates $boxes end [expr {$x + $slot}]]
}

# The y span {y1 y2} that slot index shares with both its gates.
proc swadt::row::shared {boxes index} {
    set spans [list]
    foreach neighbour [list [expr {$index - 1}] $index] {
        if {$neighbour >= 0 && $neighbour < [llength $boxes]} {
            lappend spans [lrange [lindex $boxes $neighbour] 2 3]
        }
    }
    list [tcl::mathfunc::max {*}[lmap span $spans {lindex $span 0}]] \
        [tcl::mathfunc::min {*}[lmap span $spans {lindex $span 1}]]
}

# Where a strap may meet the contacts of slot index, {y1 y2}.
proc swadt::row::slot_span {chain index} {
    lassign [shared [dict get $chain gates] $index] y1 y2
    list [expr {$y1 + 0.1}] [expr {$y2 - 0.1}]
}

proc swadt::row::gate_centre {chain index} {
    lassign [lindex [dict get $chain gates] $index] x1 x2
    expr {($x1 + $x2) / 2.0}
}

# A poly pad from a gate's end to a contact at y, as gates.tcl draws them.
proc swadt::row::gate_pad {box y} {
    variable rules
    lassign $box x1 x2 y1 y2
    set pad [dict get $rules pad]
    set centre [expr {($x1 + $x2) / 2.0}]
    set half [expr {max($x2 - $x1, $pad) / 2.0}]
    if {$y < $y1} {
        box_paint poly [expr {$centre - $half}] [expr {$y - $pad / 2.0}] [expr {$centre + $half}] $y1
    } else {
        box_paint poly [expr {$centre - $half}] $y2 [expr {$centre + $half}] [expr {$y + $pad / 2.0}]
    }
    poly_contact $centre $y
    return $centre
}

# Two gates on one poly bar below them, contacted under the second one.
proc swadt::row::gate_bar {first second y} {
    variable rules
    variable analog
    set low [dict get $rules pad_low]
    set x1 [expr {min([lindex $first 0], [lindex $second 0])}]
    set x2 [expr {max([lindex $first 1], [lindex $second 1])}]
    box_paint poly $x1 $low $x2 [expr {$low + [dict get $analog poly_bar]}]
    foreach box [list $first $second] {
        box_paint poly [lindex $box 0] $low [lindex $box 1] [lindex $box 2]
    }
    set x [expr {([lindex $second 0] + [lindex $second 1]) / 2.0}]
    poly_contact $x $y
    return $x
}

# ----------------------------------------------------------------------------
# Resistor rows
# ----------------------------------------------------------------------------

# One rppd segment, body from x1 to x2 centred on y, with contacted heads.
proc swadt::row::rppd_segment {x1 x2 y} {
    variable analog
    dict with analog {}
    set half [expr {$res_width / 2.0}]
    set cut_half [expr {$half - 0.07}]
    box_paint pres $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    foreach side {-1 1} edge [list $x1 $x2] {
        set outer [expr {$edge + $side * $head}]
        set near [expr {$edge + $side * $head_cut}]
        set far [expr {$near + $side * 0.16}]
        set inner [expr {$edge + $side * ($head_cut - 0.05)}]
        set rim [expr {$edge + $side * $head_metal}]
        box_paint poly [expr {min($edge, $outer)}] [expr {$y - $half}] [expr {max($edge, $outer)}] [expr {$y + $half}]
        box_paint pc [expr {min($near, $far)}] [expr {$y - $cut_half}] [expr {max($near, $far)}] [expr {$y + $cut_half}]
        box_paint metal1 [expr {min($inner, $rim)}] [expr {$y - $cut_half - 0.05}] \
            [expr {max($inner, $rim)}] [expr {$y + $cut_half + 0.05}]
    }
}

# A serpentine of rows segments, total um long, bodies from x, bottom row
# at y. Row 0 starts at side (left or right), and rows join at alternate
# ends. Returns the start and end heads {x y} and the right edge.
proc swadt::row::serpentine {x y rows total side} {
    variable analog
    dict with analog {}
    set pitch [expr {$res_width + $res_space}]
    if {$y + $rows * $pitch - $res_space > $res_top} {
        error "$rows resistor rows do not fit under the n-well"
    }

    # lengths in hundredths, the remainder on the lowest rows
    set hundredths [expr {round($total * 100)}]
    set share [expr {$hundredths / $rows}]
    set extra [expr {$hundredths - $share * $rows}]
    set offset [expr {($head_cut - 0.05 + $head_metal) / 2.0}]
    set half_head [expr {($head_metal - $head_cut + 0.05) / 2.0}]
    set heads [list]
    set right $x
    for {set row 0} {$row < $rows} {incr row} {
        set length [expr {($share + ($row < $extra ? 1 : 0)) / 100.0}]
        set centre [expr {$y + $res_width / 2.0 + $row * $pitch}]
        set x2 [expr {$x + $length}]
        rppd_segment $x $x2 $centre
        lappend heads [list [expr {$x - $offset}] [expr {$x2 + $offset}] $centre]
        set right [expr {max($right, $x2 + $head)}]
    }

    # joins
    set start [expr {$side eq "left" ? 0 : 1}]
    for {set row 0} {$row < $rows - 1} {incr row} {
        set end [expr {($start + $row + 1) % 2}]
        set lower [lindex $heads $row]
        set upper [lindex $heads [expr {$row + 1}]]
        set xa [lindex $lower $end]
        set xb [lindex $upper $end]
        box_paint metal1 [expr {min($xa, $xb) - $half_head}] [lindex $lower 2] \
            [expr {max($xa, $xb) + $half_head}] [lindex $upper 2]
    }
    set first [lindex $heads 0]
    set final [lindex $heads end]
    return [dict create \
        start [list [lindex $first $start] [lindex $first 2]] \
        end   [list [lindex $final [expr {($start + $rows) % 2}]] [lindex $final 2]] \
        right $right]
}

# ----------------------------------------------------------------------------
# MIM plates
# ----------------------------------------------------------------------------

# A square MIM with its lower left corner at (x, y). The Metal5 bottom plate
# is the caller's, the TopMetal1 top plate comes with the Vmim.
proc swadt::row::mim {x y side} {
    variable analog
    set ring [dict get $analog mim_ring]
    box_paint mimcap $x $y [expr {$x + $side}] [expr {$y + $side}]
    box_paint mimcc [expr {$x + $ring}] [expr {$y + $ring}] [expr {$x + $side - $ring}] [expr {$y + $side - $ring}]
}

# A Metal5 island with a Via4 at (x, y) and a TopVia1 above it, kept apart.
# Returns the TopVia1 centre.
proc swadt::row::top_island {x y} {
    variable analog
    dict with analog {}
    set half [expr {$island / 2.0}]
    set pad [expr {$pad_metal / 2.0}]
    set via_half [expr {$top_via / 2.0}]
    set via_y [expr {$y + 0.2 + $island_space + $via_half}]
    box_paint via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box_paint metal4 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    box_paint metal5 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$via_y + $via_half + 0.09}]
    box_paint via5 [expr {$x - $via_half}] [expr {$via_y - $via_half}] [expr {$x + $via_half}] [expr {$via_y + $via_half}]
    return $via_y
}

# ----------------------------------------------------------------------------
# VCDL stage
# ----------------------------------------------------------------------------
# Left to right: inverter 2, inverter 1, the clocked pair over the starved
# mirror MT, the diode MB, the steal device MS, then the steal and the load
# resistors. The MIM of x lies over the devices. The nb pin, for the pump,
# rises from the route over the steal resistor.

proc swadt::row::vcdl {{name vcdl} {parameters {}}} {
    variable rules
    variable analog
    set p [dict merge {load 250.0 steal 100.0 cap 10.0 supply VDD} $parameters]
    dict with rules {}
    dict with p {}
    set gap [dict get $analog mos_gap]
    set rows [dict get $analog res_rows]
    set res_y [dict get $analog res_bottom]

    load $name -silent

    # devices
    set n2 [chain n $edge $n_bottom {xs {0.45 1 0.45} VSS}]
    set p2 [chain p $edge $p_top {xs {0.40 2 0.45} VDD}]
    set x0 [expr {[dict get $n2 end] + $gap}]
    set n1 [chain n $x0 $n_bottom {y {1.0 1} VSS}]
    set p1 [chain p $x0 $p_top {y {1.0 3} VDD}]
    set x0 [expr {[dict get $n1 end] + $gap}]
    set nm [chain n $x0 $n_bottom {x {0.45 2 0.45} - {2.0 1} VSS {2.0 4} nb {1.0 4} sd}]
    set pm [chain p $x0 $p_top {x {0.40 2 0.45} VDD}]
    set devices [dict get $nm end]

    # resistors
    set steal [serpentine [expr {$devices + 1.2}] $res_y $rows $steal left]
    set load_x [expr {[dict get $steal right] + 1.7}]
    set load [serpentine $load_x $res_y $rows $load left]
    set width [expr {[dict get $load right] + $edge}]

    rails $width
    rail_ports $width $supply

    # rails to sources
    foreach part [list $n2 $n1 $nm] index {1 1 2} {
        strap [lindex [dict get $part slots] $index] $rail [lindex [slot_span $part $index] 1]
    }
    foreach part [list $p2 $p1 $pm] {
        strap [lindex [dict get $part slots] 1] [lindex [slot_span $part 1] 0] [expr {$height - $rail}]
    }

    # inverter gates, contacted on the join line
    set join [expr {$join_low + 0.15}]
    foreach nmos [list $n2 $n1] pmos [list $p2 $p1] {
        lassign [lindex [dict get $nmos gates] 0] nx1 nx2 ny1 ny2
        lassign [lindex [dict get $pmos gates] 0] px1 px2 py1 py2
        set centre [expr {($nx1 + $nx2) / 2.0}]
        set half [expr {min($nx2 - $nx1, $px2 - $px1) / 2.0}]
        box_paint poly [expr {$centre - $half}] $ny2 [expr {$centre + $half}] $py1
        poly_contact $centre $join
    }

    # xs, y and x: drains joined, each driving the next gate on the join line
    set drains [list]
    foreach nmos [list $n2 $n1 $nm] pmos [list $p2 $p1 $pm] {
        set x [lindex [dict get $nmos slots] 0]
        strap $x [lindex [slot_span $nmos 0] 0] [lindex [slot_span $pmos 0] 1]
        lappend drains $x
    }
    lassign $drains xs_x y_x x_x
    box_paint metal1 [expr {[gate_centre $n2 0] - 0.13}] $join_low [expr {$y_x + 0.13}] [expr {$join_low + 0.3}]
    box_paint metal1 [expr {[gate_centre $n1 0] - 0.13}] $join_low [expr {$x_x + 0.13}] [expr {$join_low + 0.3}]

    # clocked pair
    lassign [lindex [dict get $nm gates] 0] nx1 nx2 ny1 ny2
    lassign [lindex [dict get $pm gates] 0] px1 px2 py1 py2
    set ck_x [expr {($nx1 + $nx2) / 2.0}]
    box_paint poly [expr {$ck_x - ($px2 - $px1) / 2.0}] $ny2 [expr {$ck_x + ($px2 - $px1) / 2.0}] $py1
    set low [expr {$pad_low + $pad / 2.0}]
    gate_pad [lindex [dict get $nm gates] 0] $low

    # nb: MT and MB gates, MB drain, up to the route over the steal resistor
    set diode_x [gate_bar [lindex [dict get $nm gates] 1] [lindex [dict get $nm gates] 2] $low]
    set nb_x [lindex [dict get $nm slots] 3]
    set route_y [dict get $analog route_low]
    strap $nb_x $pad_low [expr {$route_y + 0.3}]
    box_paint metal1 [expr {$diode_x - 0.18}] $pad_low [expr {$nb_x + 0.13}] [expr {$pad_low + $pad}]

    set vctrl_x [gate_pad [lindex [dict get $nm gates] 3] $low]

    # steal resistor: VSS at its start, sd at its end
    lassign [dict get $steal start] hx hy
    strap $hx [expr {$rail - 0.4}] $hy
    lassign [dict get $steal end] hx hy
    set sd_x [lindex [dict get $nm slots] 4]
    strap $sd_x [lindex [slot_span $nm 4] 0] [expr {$hy + 0.15}]
    box_paint metal1 [expr {$sd_x - 0.13}] [expr {$hy - 0.15}] $hx [expr {$hy + 0.15}]

    # load resistor: nb at its start, the supply at its end
    lassign [dict get $load start] hx hy
    set nb_strap [expr {$load_x - 1.2}]
    box_paint metal1 [expr {$nb_strap - 0.15}] [expr {$hy - 0.15}] $hx [expr {$hy + 0.15}]
    box_paint metal1 [expr {$nb_strap - 0.15}] [expr {$hy - 0.15}] [expr {$nb_strap + 0.15}] [expr {$route_y + 0.3}]
    box_paint metal1 [expr {$nb_x - 0.13}] $route_y [expr {$nb_strap + 0.15}] [expr {$route_y + 0.3}]
    lassign [dict get $load end] hx hy
    strap $hx $hy [expr {$height - 0.4}]

    # MIM of x, its plate down to the VSS rail. The plate keeps plate_inset
    # from the cell edge, because a row mirrored onto the VSS rail puts its
    # own plate opposite and wide Metal5 needs 0.6 of space.
    set margin [dict get $analog mim_margin]
    set plate_y [dict get $analog plate_inset]
    set plate_x [expr {($edge + $devices) / 2.0 - $cap / 2.0 - $margin}]
    set plate_top [expr {$plate_y + $cap + 2 * $margin}]
    box_paint metal5 $plate_x $plate_y [expr {$plate_x + $cap + 2 * $margin}] $plate_top
    mim [expr {$plate_x + $margin}] [expr {$plate_y + $margin}] $cap
    set ground_x [expr {$plate_x - 0.4}]
    box_paint metal5 [expr {$ground_x - 0.3}] 0.15 [expr {$plate_x + 1.0}] [expr {$plate_y + 0.6}]
    stack $ground_x [expr {$rail / 2.0}] 1 5

    # top plate: TopMetal1 up to an island, down a stack to x
    set stack_x [expr {$x_x - 0.75}]
    set stack_y [expr {$plate_top + [dict get $analog island_space] + [dict get $analog island] / 2.0}]
    box_paint metal1 [expr {$stack_x - 0.2}] [expr {$stack_y - 0.2}] [expr {$x_x + 0.13}] [expr {$stack_y + 0.2}]
    stack $stack_x $stack_y 1 4
    set via_y [top_island $stack_x $stack_y]
    set top_half [expr {[dict get $analog top_width] / 2.0}]
    set top_end [expr {$via_y + [dict get $analog top_via] / 2.0 + 0.42}]
    if {$top_end > $height - 1.0} {
        error "$name: a MIM of $cap um does not fit the row"
    }
    box_paint metal6 [expr {$stack_x - $top_half}] [expr {$plate_top - $margin - 1.2}] \
        [expr {$stack_x + $top_half}] $top_end

    # nb for the pump, from the route over the steal resistor
    set nb_pin [expr {$nb_strap - 1.0}]

    pin ck $ck_x $low
    pin vctrl $vctrl_x $low
    pin xs $xs_x $join
    pin nb $nb_pin [expr {$route_y + 0.15}]
    select top cell
    return [dict create width $width pins [list ck $ck_x vctrl $vctrl_x xs $xs_x nb $nb_pin]]
}

# ----------------------------------------------------------------------------
# Charge pump
# ----------------------------------------------------------------------------
# NMOS: pb, mirror MM, VSS, DN source, DN switch, vctrl, reset, VSS. PMOS:
# pb, diode MP, supply, UP source, UP switch, vctrl. The series nodes take
# no contact. MM and the DN source share a poly bar under the row, which
# takes the nb pin, and MP and the UP source one over it, which the pb
# strap reaches. The reset and the UP switch are given spans so that the
# UP pin's stub runs between the DN and reset stubs, and the vctrl pin
# stands right of the reset stub.

proc swadt::row::pump {{name pump} {parameters {}}} {
    variable rules
    set p [dict merge {supply VDD} $parameters]
    dict with rules {}
    dict with p {}

    load $name -silent
    set n [chain n $edge $n_bottom {pb {2.0 2} VSS {2.0 2} - {0.45 1} vctrl {0.45 1 1.45} VSS}]
    set pm [chain p $edge $p_top {pb {2.0 2} VDD {2.0 2} - {0.40 1 2.0} vctrl}]
    set nslots [dict get $n slots]
    set pslots [dict get $pm slots]
    set pin_x [expr {[lindex $pslots 3] + 0.6}]
    set width [expr {max([dict get $n end], [dict get $pm end], $pin_x + 0.5) + $edge}]

    rails $width
    rail_ports $width $supply

    # gates: nb on a bar under MM and the DN source, dn and rstb below
    set low [expr {$pad_low + $pad / 2.0}]
    set high [expr {$p_top + 0.2 + $pad / 2.0}]
    set pins [dict create]
    set ngates [dict get $n gates]
    dict set pins nb [list [gate_bar [lindex $ngates 1] [lindex $ngates 0] $low] $low]
    dict set pins dn [list [gate_pad [lindex $ngates 2] $low] $low]
    dict set pins rstb [list [gate_pad [lindex $ngates 3] $low] $low]
    set pgates [dict get $pm gates]
    dict set pins upb [list [gate_pad [lindex $pgates 2] $high] $high]

    # pb: a poly bar over MP and the UP source, contacted over MP
    lassign [lindex $pgates 0] ax1 ax2 ay1 ay2
    lassign [lindex $pgates 1] bx1 bx2 by1 by2
    set bar_low [expr {$high - $pad / 2.0}]
    set bar_high [expr {$high + $pad / 2.0}]
    box_paint poly $ax1 $ay2 $ax2 $bar_high
    box_paint poly $bx1 $by2 $bx2 $bar_high
    box_paint poly $ax1 $bar_low $bx2 $bar_high
    set contact_x [expr {($ax1 + $ax2) / 2.0}]
    poly_contact $contact_x $high

    # pb strap: MM drain, MP drain and the bar's contact
    set pb_x [lindex $nslots 0]
    if {abs($pb_x - [lindex $pslots 0]) > 1e-6} {
        error "$name: the pb slots of the two rows do not line up"
    }
    strap $pb_x [lindex [slot_span $n 0] 0] $bar_high
    box_paint metal1 [expr {$pb_x - 0.13}] $bar_low $contact_x $bar_high

    # rails
    foreach index {1 4} {
        strap [lindex $nslots $index] $rail [lindex [slot_span $n $index] 1]
    }
    strap [lindex $pslots 1] [lindex [slot_span $pm 1] 0] [expr {$height - $rail}]

    # vctrl: the DN switch and reset drain, the UP switch drain, the pin
    set nx [lindex $nslots 3]
    set px [lindex $pslots 3]
    strap $nx [lindex [slot_span $n 3] 0] [expr {$join_low + 0.3}]
    strap $px $join_low [lindex [slot_span $pm 3] 1]
    box_paint metal1 [expr {$nx - 0.13}] $join_low [expr {$pin_x + 0.2}] [expr {$join_low + 0.3}]
    dict set pins vctrl [list $pin_x [expr {$join_low + 0.15}]]

    dict for {pin place} $pins {
        pin $pin {*}$place
    }
    select top cell
    return [dict create width $width pins [dict map {pin place} $pins {lindex $place 0}]]
}

# ----------------------------------------------------------------------------
# Loop filter unit
# ----------------------------------------------------------------------------
# The Metal5 bottom plate and a TopMetal1 sheet both cover the whole unit,
# so abutted units share both plates. The unit has no pins: the tiler joins
# each line of units to VSS and to its VCTRL net from plate margins that
# run along the line.

proc swadt::row::cf_unit {{name cf_unit} {parameters {}}} {
    variable analog
    set p [dict merge {side 12.0} $parameters]
    dict with analog {}
    dict with p {}

    load $name -silent
    set width [expr {$side + 2 * $mim_margin}]
    set height $width
    box_paint metal5 0 0 $width $height
    box_paint metal6 0 0 $width $height
    mim $mim_margin $mim_margin $side
    select top cell
    return [dict create width $width height $height pins {}]
}

# ----------------------------------------------------------------------------
# Gate buffer
# ----------------------------------------------------------------------------
# Gates run along x so that the wide devices fit the 20 um row: one NMOS
# finger over the VSS rail and PMOS fingers stacked under the supply rail,
# sources outermost. Each poly stripe is contacted at both ends, where a
# metal1 strap joins the stripes into the input. Metal2 columns join the
# PMOS sources to the rail and the drains to the NMOS drain, and the middle
# drain column is the out pin.

proc swadt::row::buffer {{name buffer} {parameters {}}} {
    variable rules
    variable analog
    set p [dict merge {wn 40.0 wp 100.0 nl 0.45 pl 0.40 fingers 2 supply VDRV} $parameters]
    dict with rules {}
    dict with p {}
    set pitch [dict get $analog contact_pitch]

    load $name -silent
    set finger [expr {$wp / $fingers}]
    if {$wn > $finger || $fingers % 2} {
        error "$name: PMOS fingers must be even in count and at least $wn um wide"
    }
    set x1 [expr {$edge + 0.6}]
    set x2 [expr {$x1 + $finger}]
    set width [expr {$x2 + 0.6 + $edge}]
    set ends [list $edge [expr {$x2 + 0.6}]]
    set nx1 [expr {($x1 + $x2 - $wn) / 2.0}]
    set nx2 [expr {$nx1 + $wn}]

    rails $width
    rail_ports $width $supply

    # NMOS: source on the rail, gate, drain
    set gate_y [expr {$n_bottom + $slot}]
    set drain_y [expr {$gate_y + $nl + $slot / 2.0}]
    box_paint hvndiff $nx1 $n_bottom $nx2 [expr {$gate_y + $nl + $slot}]
    box_paint hvnfet $nx1 $gate_y $nx2 [expr {$gate_y + $nl}]
    cut_row hvndc [expr {$n_bottom + $slot / 2.0}] [expr {$nx1 + 0.1}] [expr {$nx2 - 0.1}] $pitch
    cut_row hvndc $drain_y [expr {$nx1 + 0.1}] [expr {$nx2 - 0.1}] $pitch
    box_paint metal1 $nx1 0 $nx2 [expr {$n_bottom + $slot / 2.0 + 0.13}]
    box_paint metal1 $nx1 [expr {$drain_y - 0.13}] $nx2 [expr {$drain_y + 1.2}]
    set stripes [list [expr {$gate_y + $nl / 2.0}] $nl]

    # PMOS: strips from the top, sources even, drains odd
    set y $p_top
    set sources [list]
    set drains [list]
    for {set index 0} {$index <= $fingers} {incr index} {
        set centre [expr {$y - $slot / 2.0}]
        if {$index % 2} {
            lappend drains $centre
        } else {
            lappend sources $centre
        }
        set y [expr {$y - $slot}]
        if {$index < $fingers} {
            lappend stripes [expr {$y - $pl / 2.0}] $pl
            set y [expr {$y - $pl}]
        }
    }
    if {$y < $well_bottom + 0.62} {
        error "$name: $fingers PMOS fingers do not fit the row"
    }
    box_paint hvpdiff $x1 $y $x2 $p_top
    foreach {centre length} [lrange $stripes 2 end] {
        box_paint hvpfet $x1 [expr {$centre - $length / 2.0}] $x2 [expr {$centre + $length / 2.0}]
    }
    foreach centre [concat $sources $drains] {
        cut_row hvpdc $centre [expr {$x1 + 0.1}] [expr {$x2 - 0.1}] $pitch
    }
    box_paint metal1 $x1 [expr {[lindex $sources 0] - 0.13}] $x2 $height
    foreach centre [lrange $sources 1 end-1] {
        box_paint metal1 $x1 [expr {$centre - 0.2}] $x2 [expr {$centre + 0.2}]
    }
    box_paint metal1 $x1 [expr {[lindex $sources end] - 1.0}] $x2 [expr {[lindex $sources end] + 0.13}]
    foreach centre $drains {
        box_paint metal1 $x1 [expr {$centre - 0.2}] $x2 [expr {$centre + 0.2}]
    }

    # input: stripes contacted at both ends, joined by straps
    foreach {centre length} $stripes {
        box_paint poly [expr {[lindex $ends 0] - 0.2}] [expr {$centre - $length / 2.0}] \
            [expr {[lindex $ends 1] + 0.2}] [expr {$centre + $length / 2.0}]
        foreach x $ends {
            cut pc $x $centre
        }
    }
    set centres [lmap {centre length} $stripes {set centre}]
    set low [tcl::mathfunc::min {*}$centres]
    set top [tcl::mathfunc::max {*}$centres]
    foreach x $ends {
        box_paint metal1 [expr {$x - 0.15}] [expr {$low - 0.13}] [expr {$x + 0.15}] [expr {$top + 0.13}]
    }

    # metal2 columns: drains down to the NMOS, sources up to the rail
    set columns [expr {max(2, int(ceil($finger / 10.0)))}]
    set step [expr {($nx2 - $nx1 - 2.0) / ($columns - 1)}]
    set nmos_via [expr {$drain_y + 0.5}]
    set source_via [expr {[lindex $sources 0] + 0.5}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$nx1 + 1.0 + $column * $step}]
        box_paint metal2 [expr {$x - 0.3}] [expr {$nmos_via - 0.2}] [expr {$x + 0.3}] [expr {[lindex $drains 0] + 0.2}]
        foreach y [concat $nmos_via $drains] {
            box_paint via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
        if {$column == $columns / 2} {
            set out_x $x
        }
        if {$column == $columns - 1} {
            continue
        }
        set x [expr {$x + $step / 2.0}]
        box_paint metal2 [expr {$x - 0.2}] [expr {[lindex $sources end] - 0.2}] [expr {$x + 0.2}] [expr {$source_via + 0.2}]
        foreach y [concat [lrange $sources 1 end] $source_via] {
            box_paint via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
    }

    wide_pin out $out_x [lindex $drains 0] 0.6
    pin in [lindex $ends 0] $join_low
    select top cell
    return [dict create width $width height $height pins [list in [lindex $ends 0] out $out_x]]
}
