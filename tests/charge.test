# ============================================================================
# charge.test   transition charge table, its use and a second simulation
# ============================================================================

package require tcltest 2.5
namespace import -force tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root swadt swadt.tcl]

proc case {name} {
    file join $::cases $name
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value, expected $expected within [expr {100 * $tolerance}]%"
}

set hand [swadt::chartable::read_charge [case qtrans_hand.tab]]

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

test charge-1.1 {the hand table reads whole} -body {
    list [dict get $hand shares] [dict get $hand densities] [dict get $hand rows ss_hot 2.5 0.8 4.0]
} -result {{0.2 0.8} {0.5 1.0 2.0 4.0 8.0 16.0} 22.0}

test charge-1.2 {the committed table reads whole} -body {
    set table [swadt::chartable::read_charge [file join $root char qtrans.tab]]
    list [llength [dict get $table shares]] [llength [dict get $table densities]]
} -result {3 6}

test charge-1.3 {missing table} -body {
    swadt::chartable::read_charge [case qtrans_nonexistent.tab]
} -returnCodes error -match glob -result "[case qtrans_nonexistent.tab]: cannot open transition charge table: *"

test charge-1.4 {missing row} -body {
    swadt::chartable::read_charge [case qtrans_missing_row.tab]
} -returnCodes error -result "[case qtrans_missing_row.tab]: ss_hot 2.5 V: the shares do not hold the same densities"

test charge-1.5 {garbled value} -body {
    swadt::chartable::read_charge [case qtrans_garbled.tab]
} -returnCodes error -result "[case qtrans_garbled.tab]:20: charge: not a positive number (1.5e1x)"

test charge-1.6 {repeated row} -body {
    swadt::chartable::read_charge [case qtrans_duplicate.tab]
} -returnCodes error -match glob -result "[case qtrans_duplicate.tab]:*: duplicate row ff_cold 3.3 0.8 8, first on line *"

test charge-1.7 {a charge that falls with the current} -body {
    swadt::chartable::read_charge [case qtrans_falling.tab]
} -returnCodes error -result "[case qtrans_falling.tab]: tt 2.5 V share 0.2: q does not rise with the density"

test charge-1.8 {the size command refuses a garbled table and writes nothing} -body {
    set leaves [dict create \
        pmos [swadt::leaves::read [file join $root cells pfinger.spice]] \
        nmos [swadt::leaves::read [file join $root cells nfinger.spice]]]
    set out [makeDirectory charge_refused]
    set code [catch {swadt::size [case spec_ref.spec] [case tab_hand.tab] [case qtrans_garbled.tab] \
        [list [file join $root char vcdl.tab] [file join $root char logic.tab] \
        [file join $root char pump.tab] [file join $root benches study gpd.tab]] $leaves $out} message]
    set files [glob -nocomplain -directory $out -type f */*/*]
    removeDirectory charge_refused
    list $code [string match "*not a positive number*" $message] $files
} -result {1 1 {}}

# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------
# q = 8 + 3.5 density in the hand table, so any point inside the grid gives
# the rule exactly.

test charge-2.1 {a grid point and a point between grid points} -body {
    list [swadt::chartable::charge $hand tt 3.3 0.2 2.0] [swadt::chartable::charge $hand tt 3.3 0.5 3.0]
} -result {15.0 18.5}

test charge-2.2 {linear in share between unequal rows} -body {
    set table $hand
    dict set table rows tt 3.3 0.8 2.0 25.0
    swadt::chartable::charge $table tt 3.3 0.6 2.0
} -result 21.666666666666664

test charge-2.3 {a density above the grid is refused} -body {
    swadt::chartable::charge $hand tt 3.3 0.5 17.0
} -returnCodes error -match glob -result {tank current density 17 uA/um outside the characterised 0.5..16 of *}

test charge-2.4 {a share below the grid is refused} -body {
    swadt::chartable::charge $hand tt 3.3 0.1 2.0
} -returnCodes error -match glob -result {PMOS share 0.100 outside the characterised 0.200..0.800 of *}

test charge-2.5 {an uncharacterised supply is refused} -body {
    swadt::chartable::charge $hand tt 3.0 0.5 2.0
} -returnCodes error -result {no transition charge at 3.0 V (the table holds 2.5 and 3.3 V)}

# ----------------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------------
# The committed table at the reference sizing's widths (4000 um PMOS, 3200 um
# NMOS, share 0.556 between the rows at 0.5 and 0.8) and a current of 20 mA
# (2.8 uA/um, between 2 and 4 uA/um), against a transient of that bridge at
# tt and 3.3 V with the same core.

test charge-3.1 {Q_need from the table against a transient of the drawn widths} -body {
    set table [swadt::chartable::read_charge [file join $root char qtrans.tab]]
    set need  [swadt::sizing::charge_need $table tt 3.3 4000 3200 20e-3]
    set scratch [makeDirectory charge_design]
    file copy -force [case qtrans_design.sp] [file join $root char qtrans_core.sp] $scratch
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $scratch
    set channel [open [file join $scratch point.sp] w]
    puts $channel ".lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOShv.lib] mos_tt"
    puts $channel ".temp 27\n.param vdd = 3.3\n.param np = 10\n.param nn = 8\n.param itank = 20m"
    close $channel
    set here [pwd]
    cd $scratch
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b qtrans_design.sp 2>@1} log]
    cd $here
    removeDirectory charge_design
    if {$status || ![regexp -line {^q_need = (\S+)} $log -> simulated]} {
        error "ngspice did not print q_need:\n$log"
    }
    near $need $simulated 0.10
} -result ok

cleanupTests
