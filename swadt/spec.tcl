# ============================================================================
# spec.tcl   spec file reader with key ranges
# ============================================================================

namespace eval swadt::spec {}

# ----------------------------------------------------------------------------
# Keys and their ranges, SI units, limits included
# ----------------------------------------------------------------------------

set swadt::spec::limits {
    frequency         {1e5      1e8}
    vdd_min           {1.0      3.6}
    vdd_max           {1.0      3.6}
    power             {1e-3     1.0}
    k_min             {0.01     0.9}
    k_nom             {0.01     0.9}
    k_max             {0.01     0.9}
    l1                {1e-7     1e-3}
    l2                {1e-7     1e-3}
    q1                {5        1000}
    q2                {5        1000}
    ca_ratio          {1        100}
    fu_ratio          {8        100}
    finger_width_max  {10e-6    1000e-6}
    fingers_max       {1        50}
    charge_margin     {1        10}
}

set swadt::spec::integers {fingers_max}

set swadt::spec::number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

# ----------------------------------------------------------------------------
# Read and check one spec file
# ----------------------------------------------------------------------------
# Every fault found is collected and all are raised together, one a line, so
# the caller gets no dict from a faulty file.

proc swadt::spec::read {path} {
    variable limits
    variable integers
    variable number_pattern

    if {[catch {open $path r} channel]} {
        error "$path: cannot open: $channel"
    }
    set text [::read $channel]
    close $channel

    set faults {}
    set spec   [dict create]
    set lines  [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*} $line {}]]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set key    [lindex $fields 0]
        set value  [lindex $fields 1]
        set where  "$path:$number: $key"

        if {![dict exists $limits $key]} {
            lappend faults "$where: unknown key"
            continue
        }
        if {[dict exists $lines $key]} {
            lappend faults "$where: duplicate, first set on line [dict get $lines $key]"
            continue
        }
        dict set lines $key $number
        if {[llength $fields] != 2} {
            lappend faults "$where: one value expected, found [expr {[llength $fields] - 1}]"
            continue
        }
        if {![regexp $number_pattern $value]} {
            lappend faults "$where: not a number ($value)"
            continue
        }
        if {$key in $integers && ![regexp {^[0-9]+$} $value]} {
            lappend faults "$where: not a whole number ($value)"
            continue
        }
        lassign [dict get $limits $key] low high
        if {$value < $low || $value > $high} {
            lappend faults "$where: $value outside $low..$high"
            continue
        }
        dict set spec $key $value
    }

    # missing keys
    dict for {key range} $limits {
        if {![dict exists $lines $key]} {
            lappend faults "$path: $key: missing"
        }
    }

    # order of the supply and coupling keys, each fault naming both keys;
    # k_nom is judged only against a k_min and k_max in order
    set pairs {vdd_min vdd_max  k_min k_max}
    if {![dict exists $spec k_min] || ![dict exists $spec k_max]
            || [dict get $spec k_min] <= [dict get $spec k_max]} {
        lappend pairs k_min k_nom  k_nom k_max
    }
    foreach {low high} $pairs {
        if {[dict exists $spec $low] && [dict exists $spec $high]
                && [dict get $spec $low] > [dict get $spec $high]} {
            lappend faults "$path:[dict get $lines $low],[dict get $lines $high]: $low\
                ([dict get $spec $low]) above $high ([dict get $spec $high])"
        }
    }

    if {[llength $faults] > 0} {
        error [join $faults \n]
    }
    return $spec
}
