# ============================================================================
# gates.tcl   controller row cells: rails, ties and static gates, Magic Tcl
# ============================================================================

namespace eval swadt::row {}

# ----------------------------------------------------------------------------
# Row values, microns
# ----------------------------------------------------------------------------
# Every row cell is height tall, with the VSS rail and a substrate tie along
# the bottom and the supply rail and an n-well tie along the top, so cells
# that abut share their rails, ties and well. Pins are metal2 stubs that
# reach the top edge, where the tiler's channel picks them up.

set swadt::row::rules {
    height       20.0
    rail         0.80
    tie_low      0.20
    tie_high     0.60
    cut          0.16
    cut_pitch    0.50
    tie_pitch    4.00
    tie_length   0.80
    n_bottom     2.40
    p_top        18.40
    well_bottom  11.20
    well_margin  0.65
    gate_end     0.30
    slot         0.60
    edge         0.70
    pad          0.36
    pad_low      1.20
    join_low     10.70
    stub         0.30
    via          0.20
}

# ----------------------------------------------------------------------------
# Logic leaves of the controller
# ----------------------------------------------------------------------------
# Each leaf's schematic is cells/NAME.spice. The slot order of a series
# stack follows the schematic, the input of the first column next to the
# rail.

set swadt::row::catalog {
    inv       {gates in      nslots {VSS out}         pslots {VDD out}         wn 1 wp 2}
    inv_delay {gates in      nslots {VSS out}         pslots {VDD out}         wn 1 wp 2 nl 2 pl 2}
    inv_sense {gates in      nslots {VSS out}         pslots {VDD out}         wn 2 wp 0.5 pl 2}
    nand2     {gates {a b}   nslots {VSS - out}       pslots {out VDD out}     wn 2 wp 2}
    nand3     {gates {a b c} nslots {VSS - - out}     pslots {out VDD out VDD} wn 8 wp 6}
    nor2      {gates {a b}   nslots {out VSS out}     pslots {VDD - out}       wn 1 wp 4}
    nor3      {gates {a b c} nslots {out VSS out VSS} pslots {VDD - - out}     wn 1 wp 6}
    lock      {gates {nt upb} rows {n p} nslots {VSS out -} pslots {- out VDD} wn 1 wp 1}
}

proc swadt::row::box_paint {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A square of cuts of one contact type centred on (x, y), with its metal1.
proc swadt::row::cut {type x y} {
    variable rules
    set half [expr {[dict get $rules cut] / 2.0}]
    box_paint $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A column of cuts from y1 to y2 at x, with a metal1 strap over them.
proc swadt::row::cut_column {type x y1 y2} {
    variable rules
    dict with rules {}
    set count [expr {max(1, int(floor(($y2 - $y1 - $cut) / $cut_pitch)) + 1)}]
    set first [expr {($y1 + $y2 - ($count - 1) * $cut_pitch) / 2.0}]
    for {set index 0} {$index < $count} {incr index} {
        cut $type $x [expr {$first + $index * $cut_pitch}]
    }
    set half [expr {$cut / 2.0 + 0.05}]
    box_paint metal1 [expr {$x - $half}] [expr {$first - $cut / 2.0 - 0.05}] \
        [expr {$x + $half}] [expr {$first + ($count - 1) * $cut_pitch + $cut / 2.0 + 0.05}]
}

# ----------------------------------------------------------------------------
# Rails, ties and well of one cell width
# ----------------------------------------------------------------------------

proc swadt::row::rails {width} {
    variable rules
    dict with rules {}
    box_paint metal1 0 0 $width $rail
    box_paint metal1 0 [expr {$height - $rail}] $width $height

    # Ties are islands of one cut every tie_pitch. A continuous tie strip
    # let the resistance extraction mesh its diffusion with thousands of
    # resistors, which cost simulation time and added nothing.
    set count [expr {max(1, int(floor(($width - 2 * $well_margin - $tie_length) / $tie_pitch)) + 1)}]
    set first [expr {($width - ($count - 1) * $tie_pitch) / 2.0}]
    set half [expr {$tie_length / 2.0}]
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {$first + $index * $tie_pitch}]
        box_paint hvpsd [expr {$x - $half}] $tie_low [expr {$x + $half}] $tie_high
        box_paint hvnsd [expr {$x - $half}] [expr {$height - $tie_high}] [expr {$x + $half}] \
            [expr {$height - $tie_low}]
        cut hvpsc $x [expr {($tie_low + $tie_high) / 2.0}]
        cut hvnsc $x [expr {$height - ($tie_low + $tie_high) / 2.0}]
    }
    box_paint nwell 0 $well_bottom $width [expr {$height - $tie_low + $well_margin}]
}

# A metal2 pin stub from (x, y) to the top edge, with its via on metal1.
proc swadt::row::pin {name x y} {
    variable rules
    dict with rules {}
    set half [expr {$stub / 2.0}]
    set v [expr {$via / 2.0}]
    box_paint via1 [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
    box_paint metal1 [expr {$x - $v - 0.05}] [expr {$y - $v - 0.05}] [expr {$x + $v + 0.05}] [expr {$y + $v + 0.05}]
    box_paint metal2 [expr {$x - $half}] [expr {$y - $v - 0.05}] [expr {$x + $half}] $height
    box values ${x}um [expr {$height - 0.2}]um ${x}um [expr {$height - 0.2}]um
    label $name c metal2
    port make
}

proc swadt::row::rail_ports {width supply} {
    variable rules
    set rail [dict get $rules rail]
    set height [dict get $rules height]
    box values 0.1um 0.1um 0.1um 0.1um
    label VSS c metal1
    port make
    box values 0.1um [expr {$height - 0.1}]um 0.1um [expr {$height - 0.1}]um
    label $supply c metal1
    port make
}

# ----------------------------------------------------------------------------
# Static gate
# ----------------------------------------------------------------------------
# The parameter dict holds:
#   gates   input names, one a poly column, left to right
#   rows    for each column, the rows it gates: np (both, the default), n
#           or p. A column of one row leaves the other row's diffusion
#           apart, so a gate can hold transistors with separate inputs.
#   nslots  one entry a source-drain slot of the NMOS row (gates + 1 of
#           them): VSS, out or - for a series node or no diffusion
#   pslots  the same for the PMOS row, with VDD for the supply
#   wn wp   NMOS and PMOS widths, nl pl their lengths
#   supply  name of the top rail
# The NMOS row sits above n_bottom and the PMOS row below p_top. A column
# with an NMOS takes its poly contact below the NMOS row, a PMOS-only
# column above the PMOS row, and out joins its slots in metal1 between the
# rows.

proc swadt::row::gate {name parameters} {
    variable rules
    set p [dict merge {rows {} supply VDD nl 0.45 pl 0.40} $parameters]
    dict with rules {}
    dict with p {}

    load $name -silent
    set count [llength $gates]
    if {$rows eq ""} {
        set rows [lrepeat $count np]
    }
    set length [expr {max($nl, $pl)}]
    set pitch [expr {$length + $slot}]
    set width [expr {2 * $edge + $count * $pitch + $slot}]
    set x0 $edge

    set n_top [expr {$n_bottom + $wn}]
    set p_bottom [expr {$p_top - $wp}]
    if {$n_top > $well_bottom - 0.62 || $p_bottom < $well_bottom + 0.62} {
        error "$name: $wn um NMOS or $wp um PMOS does not fit the row"
    }

    rails $width
    rail_ports $width $supply

    # diffusion of each row, over the columns that it holds
    foreach row {n p} diff {hvndiff hvpdiff} y1 [list $n_bottom $p_bottom] y2 [list $n_top $p_top] {
        set held [lsearch -all -regexp $rows $row]
        if {[llength $held] == 0} {
            continue
        }
        box_paint $diff [expr {$x0 + [lindex $held 0] * $pitch}] $y1 \
            [expr {$x0 + [lindex $held end] * $pitch + $pitch + $slot}] $y2
    }

    # gates
    set pins [dict create]
    for {set index 0} {$index < $count} {incr index} {
        set held [lindex $rows $index]
        set centre [expr {$x0 + $slot + $index * $pitch + $length / 2.0}]
        set nx1 [expr {$centre - $nl / 2.0}]
        set nx2 [expr {$centre + $nl / 2.0}]
        set px1 [expr {$centre - $pl / 2.0}]
        set px2 [expr {$centre + $pl / 2.0}]
        if {[string match *n* $held]} {
            box_paint hvnfet $nx1 $n_bottom $nx2 $n_top
            box_paint poly $nx1 $n_top $nx2 [expr {$n_top + $gate_end}]
            box_paint poly [expr {$centre - max($nl, $pad) / 2.0}] $pad_low \
                [expr {$centre + max($nl, $pad) / 2.0}] $n_bottom
            set y [expr {$pad_low + $pad / 2.0}]
        }
        if {[string match *p* $held]} {
            box_paint hvpfet $px1 $p_bottom $px2 $p_top
            box_paint poly $px1 [expr {$p_bottom - $gate_end}] $px2 $p_bottom
            box_paint poly $px1 $p_top $px2 [expr {$p_top + $gate_end}]
        }
        if {$held eq "np"} {
            box_paint poly [expr {$centre - min($nl, $pl) / 2.0}] $n_top \
                [expr {$centre + min($nl, $pl) / 2.0}] $p_bottom
        } elseif {$held eq "p"} {
            set high [expr {$p_top + 0.2 + $pad}]
            box_paint poly [expr {$centre - max($pl, $pad) / 2.0}] $p_top \
                [expr {$centre + max($pl, $pad) / 2.0}] $high
            set y [expr {$high - $pad / 2.0}]
        }
        cut pc $centre $y
        box_paint metal1 [expr {$centre - $pad / 2.0}] [expr {$y - $pad / 2.0}] \
            [expr {$centre + $pad / 2.0}] [expr {$y + $pad / 2.0}]
        dict set pins [lindex $gates $index] [list $centre $y]
    }

    # slots: contacts, rails and the output join
    set outs {}
    foreach row {n p} slots [list $nslots $pslots] {
        if {[llength $slots] != $count + 1} {
            error "$name: $row row needs [expr {$count + 1}] slots, has [llength $slots]"
        }
        foreach net $slots index [lsearch -all $slots *] {
            set x [expr {$x0 + $slot / 2.0 + $index * $pitch}]
            if {$net eq "-"} {
                continue
            }
            if {$row eq "n"} {
                cut_column hvndc $x [expr {$n_bottom + 0.07}] [expr {$n_top - 0.07}]
                set y1 [expr {$n_bottom + 0.1}]
                set y2 [expr {$n_top - 0.1}]
            } else {
                cut_column hvpdc $x [expr {$p_bottom + 0.07}] [expr {$p_top - 0.07}]
                set y1 [expr {$p_bottom + 0.1}]
                set y2 [expr {$p_top - 0.1}]
            }
            set half 0.13
            switch -- $net {
                VSS {
                    box_paint metal1 [expr {$x - $half}] $rail [expr {$x + $half}] $y2
                }
                VDD {
                    box_paint metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] [expr {$height - $rail}]
                }
                out {
                    if {$row eq "n"} {
                        box_paint metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] [expr {$join_low + 0.3}]
                    } else {
                        box_paint metal1 [expr {$x - $half}] $join_low [expr {$x + $half}] $y2
                    }
                    lappend outs $x
                }
                default {
                    error "$name: unknown slot net $net"
                }
            }
        }
    }
    set outs [lsort -real $outs]
    box_paint metal1 [expr {[lindex $outs 0] - 0.13}] $join_low [expr {[lindex $outs end] + 0.13}] \
        [expr {$join_low + 0.3}]
    dict set pins out [list [lindex $outs end] [expr {$join_low + 0.15}]]

    dict for {pin place} $pins {
        pin $pin {*}$place
    }
    select top cell
    return [dict create width $width pins [dict map {pin place} $pins {lindex $place 0}]]
}
