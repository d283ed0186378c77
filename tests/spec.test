# ============================================================================
# spec.test   spec reader: refusals and range limits
# ============================================================================

package require tcltest 2.5
namespace import -force tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set scratch [file join $root build test spec]
source [file join $root swadt swadt.tcl]
file mkdir $scratch

proc case {name} {
    file join $::cases $name
}

# ----------------------------------------------------------------------------
# Reference values
# ----------------------------------------------------------------------------

test spec-1.1 {reference spec reads every key} -body {
    set spec [swadt::spec::read [case spec_ref.spec]]
    list [dict size $spec] [dict get $spec frequency] [dict get $spec l1] \
        [dict get $spec fingers_max] [dict get $spec charge_margin]
} -result {16 6.78e6 15e-6 10 2}

# ----------------------------------------------------------------------------
# Refusals, each with file, line and key
# ----------------------------------------------------------------------------

test spec-2.1 {unknown key} -body {
    swadt::spec::read [case spec_unknown.spec]
} -returnCodes error -result "[case spec_unknown.spec]:30: duty: unknown key"

test spec-2.2 {missing key} -body {
    swadt::spec::read [case spec_missing.spec]
} -returnCodes error -result "[case spec_missing.spec]: q2: missing"

test spec-2.3 {duplicate key} -body {
    swadt::spec::read [case spec_duplicate.spec]
} -returnCodes error -result "[case spec_duplicate.spec]:18: l1: duplicate, first set on line 17"

test spec-2.4 {value with a unit attached} -body {
    swadt::spec::read [case spec_not_number.spec]
} -returnCodes error -result "[case spec_not_number.spec]:9: power: not a number (0.1W)"

test spec-2.5 {value out of range} -body {
    swadt::spec::read [case spec_range.spec]
} -returnCodes error -result "[case spec_range.spec]:14: k_max: 0.95 outside 0.01..0.9"

test spec-2.6 {vdd_min above vdd_max} -body {
    swadt::spec::read [case spec_order.spec]
} -returnCodes error -result "[case spec_order.spec]:7,8: vdd_min (3.4) above vdd_max (3.3)"

test spec-2.6.1 {k_min above k_max names both, and k_nom is not blamed} -body {
    swadt::spec::read [case spec_k_order.spec]
} -returnCodes error -result "[case spec_k_order.spec]:12,14: k_min (0.3) above k_max (0.05)"

test spec-2.6.2 {k_nom above k_max names both} -body {
    swadt::spec::read [case spec_knom_order.spec]
} -returnCodes error -result "[case spec_knom_order.spec]:13,14: k_nom (0.35) above k_max (0.3)"

test spec-2.7 {fraction of a finger} -body {
    swadt::spec::read [case spec_fraction.spec]
} -returnCodes error -result "[case spec_fraction.spec]:28: fingers_max: not a whole number (10.5)"

test spec-2.8 {two values on one line} -body {
    swadt::spec::read [case spec_two_values.spec]
} -returnCodes error -result "[case spec_two_values.spec]:19: q1: one value expected, found 2"

test spec-2.9 {missing file} -body {
    swadt::spec::read [case spec_nonexistent.spec]
} -returnCodes error -match glob -result "[case spec_nonexistent.spec]: cannot open: *"

# ----------------------------------------------------------------------------
# Range limits
# ----------------------------------------------------------------------------
# One row a key: the value just below the range, the lower limit, the upper
# limit and the value just above it. The limits pass, the others are refused.
# Keys ordered against others take partners that suit all four values, so
# that only the key under test can fail.

set limits {
    frequency        {0.99e5   1e5     1e8      1.01e8}   {}
    vdd_min          {0.99     1.0     3.6      3.61}     {vdd_max 3.6}
    vdd_max          {0.99     1.0     3.6      3.61}     {vdd_min 1.0}
    power            {0.99e-3  1e-3    1.0      1.01}     {}
    k_min            {0.0099   0.01    0.9      0.91}     {k_nom 0.9 k_max 0.9}
    k_nom            {0.0099   0.01    0.9      0.91}     {k_min 0.01 k_max 0.9}
    k_max            {0.0099   0.01    0.9      0.91}     {k_min 0.01 k_nom 0.01}
    l1               {0.99e-7  1e-7    1e-3     1.01e-3}  {}
    l2               {0.99e-7  1e-7    1e-3     1.01e-3}  {}
    q1               {4.99     5       1000     1000.1}   {}
    q2               {4.99     5       1000     1000.1}   {}
    ca_ratio         {0.99     1       100      100.1}    {}
    fu_ratio         {7.99     8       100      100.1}    {}
    finger_width_max {9.9e-6   10e-6   1000e-6  1001e-6}  {}
    fingers_max      {0        1       50       51}       {}
    charge_margin    {0.99     1       10       10.01}    {}
}

# reference spec with some keys set anew
proc variant {changes} {
    set lines {}
    set channel [open [case spec_ref.spec] r]
    foreach line [split [read -nonewline $channel] \n] {
        set key [lindex [regexp -all -inline {\S+} $line] 0]
        if {[dict exists $changes $key]} {
            set line "$key [dict get $changes $key]"
        }
        lappend lines $line
    }
    close $channel
    set path [file join $::scratch limit.spec]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

foreach {key values partners} $limits {
    lassign $values below low high above
    foreach {side value} [list low $low high $high] {
        test spec-3.$key.$side "$key = $value passes" -body {
            dict get [swadt::spec::read [variant [dict merge $partners [list $key $value]]]] $key
        } -result $value
    }
    foreach {side value} [list below $below above $above] {
        test spec-3.$key.$side "$key = $value is refused" -body {
            swadt::spec::read [variant [dict merge $partners [list $key $value]]]
        } -returnCodes error -match glob -result "*: $key: $value outside *"
    }
}

file delete -force $scratch
cleanupTests
