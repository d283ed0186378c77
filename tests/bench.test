# ============================================================================
# bench.test   bench measures against waveforms of known figures
# ============================================================================

package require tcltest 2.5
namespace import -force tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value, expected $expected within [expr {100 * $tolerance}]%"
}

# Runs a deck of tests/cases with point.sp written beside it and the given
# bench includes copied, and returns the figures that it prints. The log is
# read line by line and the run is stopped past log_lines, so that a measure
# loop that never ends fails the test instead of holding the suite.
set log_lines 20000

proc figures {deck point includes} {
    set scratch [makeDirectory bench_[file rootname $deck]]
    file copy -force [file join $::cases $deck] $scratch
    foreach include $includes {
        file copy -force [file join $::root benches $include] $scratch
    }
    set channel [open [file join $scratch point.sp] w]
    puts -nonewline $channel $point
    close $channel
    set here [pwd]
    cd $scratch
    set run [open |[list ngspice -b $deck 2>@1] r]
    cd $here
    set log ""
    set lines 0
    while {[gets $run line] >= 0 && [incr lines] <= $::log_lines} {
        append log $line \n
    }
    if {$lines > $::log_lines} {
        exec kill [pid $run]
        catch {close $run}
        removeDirectory bench_[file rootname $deck]
        error "ngspice passed $::log_lines lines of log on $deck:\n[string range $log 0 2000]"
    }
    set status [catch {close $run}]
    removeDirectory bench_[file rootname $deck]
    if {$status} {
        error "ngspice failed on $deck:\n$log"
    }
    set result [dict create]
    foreach {line name value} [regexp -all -inline -line {^(\w+)\s+=\s+(\S+)} $log] {
        dict set result $name $value
    }
    return $result
}

# point.sp from name value pairs
proc point_params {args} {
    set text ""
    foreach {name value} $args {
        append text ".param $name = $value\n"
    }
    return $text
}

# ----------------------------------------------------------------------------
# maxdelay.duty
# ----------------------------------------------------------------------------
# Trapezoids of 1 ns edges with high times of 0.40 and 0.45 periods at half
# the supply, in both orders. The measure must take the larger, and NT2's
# fall past the end of its cycle must count.

test bench-1.1 {duty is the larger gate's, NT2 the larger} -body {
    near [dict get [figures duty_known.sp ".param vdd = 3.3\n.param duty1 = 0.40\n.param duty2 = 0.45\n" \
        duty.inc] duty] 0.45 0.002
} -result ok

test bench-1.2 {duty is the larger gate's, NT1 the larger} -body {
    near [dict get [figures duty_known.sp ".param vdd = 2.5\n.param duty1 = 0.45\n.param duty2 = 0.40\n" \
        duty.inc] duty] 0.45 0.002
} -result ok

test bench-1.3 {a duty just over one half reads over one half} -body {
    expr {[dict get [figures duty_known.sp ".param vdd = 3.3\n.param duty1 = 0.505\n.param duty2 = 0.30\n" \
        duty.inc] duty] > 0.5}
} -result 1


# ----------------------------------------------------------------------------
# start.vds_on_pct and settle.vds_on_pct
# ----------------------------------------------------------------------------
# Each drain has one level at its own gate's rise and another at the other
# gate's, in both orders, so that sampling the wrong leg or taking the
# smaller gives another figure. The first three of the eleven cycles are
# 50 % higher, so a read of nine cycles fails, and a one-cycle spike on TX1
# in the eighth last cycle must be read, so a read of seven fails.

proc turn_on_case {vdd own1 cross1 own2 cross2 {stop1 99} {stop2 99} {spike 99} {spike_pct 0}} {
    figures turn_on_known.sp [point_params vdd $vdd own1 $own1 cross1 $cross1 \
        own2 $own2 cross2 $cross2 stop1 $stop1 stop2 $stop2 spike $spike spike_pct $spike_pct] \
        turn_on.inc
}

test bench-2.1 {vds_on_pct is the larger leg's, leg 1 the larger} -body {
    near [dict get [turn_on_case 3.3 30 80 20 60] vds_on_pct] 30 0.002
} -result ok

test bench-2.2 {vds_on_pct is the larger leg's, leg 2 the larger} -body {
    near [dict get [turn_on_case 2.5 20 60 35 80] vds_on_pct] 35 0.002
} -result ok

test bench-2.3 {a drain below ground reads negative} -body {
    near [dict get [turn_on_case 3.3 -20 50 -12 70] vds_on_pct] -12 0.002
} -result ok

test bench-2.4 {no vds_on_pct if NT2 stops rising in the last eight cycles} -body {
    dict exists [turn_on_case 3.3 30 80 20 60 99 3] vds_on_pct
} -result 0

test bench-2.5 {no vds_on_pct if NT1 misses only the last cycle} -body {
    dict exists [turn_on_case 3.3 30 80 20 60 10 99] vds_on_pct
} -result 0

test bench-2.7 {a hard turn-on in the eighth last cycle is read} -body {
    near [dict get [turn_on_case 3.3 -15 50 -12 70 99 99 3 70] vds_on_pct] 70 0.002
} -result ok

test bench-2.8 {a hard turn-on in the last cycle is read} -body {
    near [dict get [turn_on_case 2.5 -15 50 -12 70 99 99 10 40] vds_on_pct] 40 0.002
} -result ok

test bench-2.6 {no vds_on_pct if NT2 never rises} -body {
    dict exists [turn_on_case 3.3 30 80 20 60 99 0] vds_on_pct
} -result 0

# ----------------------------------------------------------------------------
# start.lock_cycles
# ----------------------------------------------------------------------------
# Drains at 40 % until their settle cycles and 5 % after, RSTN released in
# cycle 2, 18 cycles. The later leg sets the lock, in both orders, and the
# lock must leave 10 cycles of the window.

proc lock_case {settle1 settle2 {spike 99} {spike_pct 5}} {
    figures lock_known.sp [point_params vdd 3.3 settle1 $settle1 settle2 $settle2 \
        spike $spike spike_pct $spike_pct] {turn_on.inc lock.inc}
}

test bench-3.1 {lock is the later leg's, leg 1 the later} -body {
    dict get [lock_case 6 4] lock_cycles
} -result 4.000000e+00

test bench-3.2 {lock is the later leg's, leg 2 the later} -body {
    dict get [lock_case 3 5] lock_cycles
} -result 3.000000e+00

test bench-3.3 {lock 10 cycles before the end is printed} -body {
    dict get [lock_case 8 3] lock_cycles
} -result 6.000000e+00

test bench-3.4 {lock 9 cycles before the end is not printed} -body {
    dict exists [lock_case 9 3] lock_cycles
} -result 0

test bench-3.5 {a late turn-on at 10.5 % moves the lock past it} -body {
    dict get [lock_case 3 2 7 10.5] lock_cycles
} -result 6.000000e+00

test bench-3.6 {a late turn-on at 9.5 % leaves the lock} -body {
    dict get [lock_case 3 2 7 9.5] lock_cycles
} -result 1.000000e+00

test bench-3.7 {no lock_cycles if leg 1 never settles} -body {
    dict exists [lock_case 99 2] lock_cycles
} -result 0

# ----------------------------------------------------------------------------
# settle.efficiency_pct, settle.shoot_pct and settle.controller_ua
# ----------------------------------------------------------------------------
# Each leg draws a 0.1 period shoot pulse from its supply either while its
# own gate is high, which counts, or while the other gate is high, which
# must not. The main pulses of 0.4 A and the shoot pulses make up Q_dd.

proc power_case {rload rdrv rctrl shoot1 shoot1_at shoot2 shoot2_at} {
    figures power_known.sp [point_params vdd 3.3 rload $rload rdrv $rdrv rctrl $rctrl \
        shoot1 $shoot1 shoot1_at $shoot1_at shoot2 $shoot2 shoot2_at $shoot2_at] power.inc
}

test bench-4.1 {shoot-through of both legs in their own gates} -body {
    # Q_st 0.016, Q_dd 0.096 (A period)
    near [dict get [power_case 33 330 825 0.1 0.2 0.06 0.7] shoot_pct] \
        [expr {100 * 0.016 / 0.096}] 0.003
} -result ok

test bench-4.2 {leg 1 current in NT2's gate is no shoot-through} -body {
    near [dict get [power_case 33 330 825 0.1 0.7 0.06 0.7] shoot_pct] \
        [expr {100 * 0.006 / 0.096}] 0.003
} -result ok

test bench-4.3 {leg 2 current in NT1's gate is no shoot-through} -body {
    near [dict get [power_case 33 330 825 0.1 0.2 0.06 0.2] shoot_pct] \
        [expr {100 * 0.010 / 0.096}] 0.003
} -result ok

test bench-4.4 {supply current in the other leg's gate only reads zero} -body {
    expr {abs([dict get [power_case 33 330 825 0.1 0.7 0.06 0.2] shoot_pct]) < 0.01}
} -result 1

test bench-4.5 {efficiency counts VDDP1, VDDP2, VDRV and VDDC} -body {
    # P_out 0.33 W, I_in 0.08 + 0.016 + 0.01 + 0.004 A
    near [dict get [power_case 33 330 825 0.1 0.2 0.06 0.7] efficiency_pct] \
        [expr {100 * 0.33 / (3.3 * 0.110)}] 0.003
} -result ok

test bench-4.6 {efficiency with a larger load and driver current} -body {
    # P_out 0.165 W, I_in 0.08 + 0.016 + 0.02 + 0.001 A
    near [dict get [power_case 66 165 3300 0.1 0.2 0.06 0.7] efficiency_pct] \
        [expr {100 * 0.165 / (3.3 * 0.117)}] 0.003
} -result ok

test bench-4.7 {controller current over the last five cycles} -body {
    near [dict get [power_case 33 330 825 0.1 0.2 0.06 0.7] controller_ua] 4000 0.002
} -result ok

test bench-4.8 {controller current of a larger VDDC load} -body {
    near [dict get [power_case 66 165 3300 0.1 0.2 0.06 0.7] controller_ua] 1000 0.002
} -result ok

# ----------------------------------------------------------------------------
# loopstep.fu_khz
# ----------------------------------------------------------------------------
# The error on VCTRL1 after the charge step falls by a known ratio at each
# pump action. A negative ratio gives changes of alternating sign, and a
# ratio of 1 gives no changes at all.

proc fu_case {ratio} {
    figures fu_known.sp [point_params ratio $ratio] fu.inc
}

proc fu_expected {ratio} {
    expr {-log($ratio) * 6.78e6 / (2 * acos(-1)) / 1e3}
}

test bench-5.1 {fu of a ratio of 0.6} -body {
    near [dict get [fu_case 0.6] fu_khz] [fu_expected 0.6] 0.002
} -result ok

test bench-5.2 {fu of a ratio of 0.8} -body {
    near [dict get [fu_case 0.8] fu_khz] [fu_expected 0.8] 0.002
} -result ok

test bench-5.3 {no fu_khz for changes of alternating sign} -body {
    dict exists [fu_case -0.6] fu_khz
} -result 0

test bench-5.4 {no fu_khz without a loop response} -body {
    dict exists [fu_case 1] fu_khz
} -result 0

# ----------------------------------------------------------------------------
# Window latch hold
# ----------------------------------------------------------------------------
# A free stand-in latch must start held, one tied just past a quarter of
# the supply from its held level on either node must stop the run, and a
# netlist without the latch's nodes must fail.

proc latch_case {mode w1 w2} {
    figures latch_known.sp [point_params vdd 3.3 mode $mode w1 $w1 w2 $w2] latch.inc
}

test bench-6.1 {a free latch starts held} -body {
    dict get [latch_case 0 0 0] held
} -result 1

test bench-6.2 {w1 just over a quarter of the supply stops the run} -body {
    dict exists [latch_case 1 0.26 1] held
} -result 0

test bench-6.3 {w1 just under a quarter of the supply passes} -body {
    dict get [latch_case 1 0.24 1] held
} -result 1

test bench-6.4 {w2 just under three quarters of the supply stops the run} -body {
    dict exists [latch_case 1 0 0.74] held
} -result 0

test bench-6.5 {w2 just over three quarters of the supply passes} -body {
    dict get [latch_case 1 0 0.76] held
} -result 1

test bench-6.6 {a netlist without the latch's nodes fails} -body {
    latch_case 2 0 0
} -returnCodes error -match glob -result {ngspice failed on latch_known.sp*}

cleanupTests
