# ============================================================================
# finger.tcl   power finger leaves with butted ties, Magic Tcl
# ============================================================================

namespace eval swadt::leaf {}

# ----------------------------------------------------------------------------
# Rule values, microns
# ----------------------------------------------------------------------------

set swadt::leaf::rules {
    cut            0.16
    cut_gate       0.11
    cut_pitch      4.00
    cut_active     0.09
    implant_gate   0.42
    tie_half       0.36
    drain_width    0.72
    cap_to_cut     0.40
    gate_row       0.50
    strap_gap      0.25
    strap_cut      0.30
    tie_gap        0.40
    pad_over       0.10
    well_margin    0.70
    source_cuts    {}
    stripes        2
}

proc swadt::leaf::paint_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Cut places moved to the middle between two contact rows.
proc swadt::leaf::gaps {cuts first count pitch cut} {
    set gaps {}
    foreach y $cuts {
        set index [expr {int(floor(($y - $first - $cut / 2.0) / $pitch))}]
        if {$index < 0 || $index >= $count - 1} {
            error "leaf: strap cut at $y um lies outside the contact rows"
        }
        lappend gaps [expr {$first + $cut / 2.0 + ($index + 0.5) * $pitch}]
    }
    return $gaps
}

# A metal1 strap from y1 to y2 with a gap of width cut at each place.
proc swadt::leaf::strap {x1 x2 y1 y2 gaps cut} {
    set low $y1
    foreach y [lsort -real $gaps] {
        paint_box metal1 $x1 $low $x2 [expr {$y - $cut / 2.0}]
        set low [expr {$y + $cut / 2.0}]
    }
    paint_box metal1 $x1 $low $x2 $y2
}

# ----------------------------------------------------------------------------
# One leaf: half source, gate, drain, gate, half source
# ----------------------------------------------------------------------------
# The leaf holds two gate stripes around one drain, and a half source stripe
# at each side. Leaves abut at the source stripes, whose halves then form one
# stripe with a butted tie along its middle, so every part of the active lies
# within a stripe width of a tie and no tie cuts a gate. The stripes are
# painted in the kit's sg13_hv device types instead of being placed from its
# generator, because the generator draws no tie inside a source stripe.
#
# With stripes 1 the leaf stops after the drain: half source, gate, drain.
# It ends an array of an odd stripe count, and its drain is contacted and
# strapped as the shared drain is.

proc swadt::leaf::draw {parameters} {
    variable rules
    set p [dict merge $rules $parameters]
    dict with p {}
    if {$stripes ni {1 2}} {
        error "leaf: $stripes stripes; a leaf holds 1 or 2"
    }

    if {$type eq "n"} {
        set diff hvndiff; set diffc hvndc; set fet hvnfet
        set tie hvpsd;    set tiec hvpsc
    } else {
        set diff hvpdiff; set diffc hvpdc; set fet hvpfet
        set tie hvnsd;    set tiec hvnsc
    }

    # stripe positions across the leaf
    set source_half [expr {$tie_half + $implant_gate}]
    set gate1 $source_half
    set drain [expr {$gate1 + $length}]
    set gate2 [expr {$drain + $drain_width}]
    set far   [expr {$gate2 + $length}]
    set pitch [expr {$stripes == 2 ? $far + $source_half : $gate2}]
    set top   $width

    # contact rows, one cut every cut_pitch, and the strap cuts between them
    set count [expr {int(floor(($top - 2 * $cut_active - $cut) / $cut_pitch)) + 1}]
    set first [expr {($top - ($count - 1) * $cut_pitch - $cut) / 2.0}]
    set source_gaps [gaps $source_cuts $first $count $cut_pitch $cut]

    # Active, gates and ties. The tie is cut where its strap is, with source
    # diffusion across the gap, because a whole tie joins every piece of the
    # strap into one net again.
    set tie_lefts [list 0]
    if {$stripes == 2} {
        lappend tie_lefts [expr {$pitch - $tie_half}]
    }
    foreach x $tie_lefts {
        paint_box $diff $x 0 [expr {$x + $tie_half}] $top
    }
    set low 0
    foreach y [concat [lsort -real $source_gaps] $top] {
        set high [expr {$y < $top ? $y - $tie_gap / 2.0 : $top}]
        foreach x $tie_lefts {
            paint_box $tie $x $low [expr {$x + $tie_half}] $high
        }
        set low [expr {$y + $tie_gap / 2.0}]
    }
    paint_box $diff  $tie_half 0 $gate1 $top
    paint_box $fet   $gate1 0 $drain $top
    paint_box $diff  $drain 0 $gate2 $top
    set gates [list $gate1]
    if {$stripes == 2} {
        paint_box $fet   $gate2 0 $far $top
        paint_box $diff  $far 0 [expr {$pitch - $tie_half}] $top
        lappend gates $gate2
    }

    # gate ends, contacted at both ends
    set cap_end [expr {$cap_to_cut + $cut + 0.07}]
    foreach gate $gates {
        set right [expr {$gate + $length}]
        paint_box poly $gate -$cap_end $right 0
        paint_box poly $gate $top $right [expr {$top + $cap_end}]
        set middle [expr {$gate + $length / 2.0}]
        set x1 [expr {$middle - $cut / 2.0}]
        set x2 [expr {$middle + $cut / 2.0}]
        paint_box pc $x1 [expr {-$cap_to_cut - $cut}] $x2 -$cap_to_cut
        paint_box pc $x1 [expr {$top + $cap_to_cut}] $x2 [expr {$top + $cap_to_cut + $cut}]
    }
    set row_low  [expr {-$cap_to_cut - $cut / 2.0 - $gate_row / 2.0}]
    set row_high [expr {$top + $cap_to_cut + $cut / 2.0 + $gate_row / 2.0}]
    paint_box metal1 0 $row_low $pitch [expr {$row_low + $gate_row}]
    paint_box metal1 0 [expr {$row_high - $gate_row}] $pitch $row_high

    # contact columns. The diffusion between cuts adds well under 0.1 ohm to
    # a switch, and fewer cuts keep the extracted netlist small enough to
    # simulate.
    set tie_cut [expr {$tie_half - $cut_active - $cut}]
    set columns [list \
        $tiec  $tie_cut \
        $diffc [expr {$gate1 - $cut_gate - $cut}] \
        $diffc [expr {$drain + $cut_gate}] \
        $diffc [expr {$gate2 - $cut_gate - $cut}]]
    if {$stripes == 2} {
        lappend columns \
            $tiec  [expr {$pitch - $tie_half + $cut_active}] \
            $diffc [expr {$far + $cut_gate}]
    }
    foreach {contact x} $columns {
        for {set index 0} {$index < $count} {incr index} {
            set y [expr {$first + $index * $cut_pitch}]
            paint_box $contact $x $y [expr {$x + $cut}] [expr {$y + $cut}]
        }
    }

    # Straps in metal1 only, narrow against drain-source coupling. Each
    # source strap is cut between two source rows, halfway between contacts,
    # so that every piece reaches the rows through one via stack and the
    # extracted ground stays close to a tree.
    set source_end [expr {$gate1 - $cut_gate + 0.05}]
    set drain_strap [list [expr {$drain + $cut_gate - 0.05}] [expr {$gate2 - $cut_gate + 0.05}]]
    set s1 [expr {$cut_active - 0.05}]
    set s2 [expr {$top - $s1}]
    strap 0 $source_end $s1 $s2 $source_gaps $strap_cut
    if {$stripes == 2} {
        strap [expr {$pitch - $source_end}] $pitch $s1 $s2 $source_gaps $strap_cut
    }
    paint_box metal1 [lindex $drain_strap 0] $s1 [lindex $drain_strap 1] $s2

    # pads of the top metal rows reach past the drain strap over the gates
    set drain_left [expr {$drain - $pad_over}]
    set drain_right [expr {$gate2 + $pad_over}]
    if {$drain_left - $source_end < $strap_gap} {
        error "leaf: drain pad is [expr {$drain_left - $source_end}] um from the source strap"
    }

    # n-well of the pmos leaf
    if {$type eq "p"} {
        paint_box nwell -$well_margin -$well_margin \
            [expr {$pitch + $well_margin}] [expr {$top + $well_margin}]
    }

    return [dict create pitch $pitch source_end $source_end \
        drain_left $drain_left drain_right $drain_right \
        row_low $row_low row_high $row_high gate_row $gate_row]
}
