# ============================================================================
# dead_scan.tcl   deadtime scan of the extracted bridge from its preset
# ============================================================================
# usage: tclsh benches/study/dead_scan.tcl [K ...] > benches/study/dead_scan.tab

set root   [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set study  [file join $root build study dead_scan]
set cores  [exec nproc]
set grid   {3 4 5 6 7 8 9 10 11 12 13 14 15}
set limit  10.0
set steps  4
cd $root

source [file join $root swadt swadt.tcl]
set spec [swadt::spec::read specs/tx100mw.spec]
namespace eval loaded [list source build/sizing/tx100mw.tcl]
set sizing $loaded::sizing
set couplings [expr {[llength $argv] ? $argv
    : [lsort -real -unique [list [dict get $spec k_min] [dict get $sizing least_k]]]}]

# ----------------------------------------------------------------------------
# Decks of each point from a sign-off sim of bridge_open
# ----------------------------------------------------------------------------

file delete -force $study
file mkdir $study
set points {}
foreach corner {tt ss_hot ff_cold} {
    exec signoff sim signoff/txstage.toml bridge_open --corner $corner \
        --at vdd=2.5,3.3 --at k=[join $couplings ,] > [file join $study sim_$corner.txt] 2>@1
    foreach folder [glob -directory build/signoff/txstage.sim.bridge_open/spec/bridge_open *] {
        set point [file tail $folder]
        file mkdir [file join $study $point]
        file copy [file join $folder cells.spice] [file join $study $point cells.spice]
        set channel [open [file join $folder run.sp]]
        set deck [read $channel]
        close $channel
        if {![regsub -line {^\.param deadtime = \{tdead_pt\}$} $deck {.param deadtime = @DEAD@} deck]} {
            error "$folder/run.sp: no deadtime line to replace"
        }
        dict set points $point deck $deck
        dict set points $point results {}
    }
}
file copy build/signoff/txstage.sim.bridge_open/spice/.spiceinit [file join $study .spiceinit]

# ----------------------------------------------------------------------------
# Runs, every core busy
# ----------------------------------------------------------------------------

proc run_all {jobs} {
    global study cores points
    set pending $jobs
    set running [dict create]
    while {[llength $pending] > 0 || [dict size $running] > 0} {
        while {[llength $pending] > 0 && [dict size $running] < $cores} {
            set pending [lassign $pending job]
            lassign $job point dead
            set folder [file join $study $point [format %.4f $dead]]
            file mkdir $folder
            file link -symbolic [file join $folder cells.spice] ../cells.spice
            set channel [open [file join $folder run.sp] w]
            puts -nonewline $channel [string map [list @DEAD@ ${dead}n] [dict get $points $point deck]]
            close $channel
            set pipe [open |[list env SPICE_USERINIT_DIR=$study PDK=ihp-sg13g2 \
                sh -c "cd $folder && ngspice -b run.sp > run.log 2>&1"] r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list set ::done $pipe]
            dict set running $pipe $job
        }
        vwait ::done
        set pipe $::done
        read $pipe
        if {![eof $pipe]} {
            continue
        }
        fconfigure $pipe -blocking 1
        catch {close $pipe}
        lassign [dict get $running $pipe] point dead
        dict unset running $pipe
        set folder [file join $study $point [format %.4f $dead]]
        set channel [open [file join $folder run.log]]
        set log [read $channel]
        close $channel
        if {![regexp -line {^vds_on_pct = (\S+)} $log -> value]
                || ![regexp -line {^efficiency_pct = (\S+)} $log -> efficiency]} {
            error "$folder: no vds_on_pct or efficiency_pct in run.log"
        }
        dict set points $point results $dead [list $value $efficiency]
    }
}

proc value {point dead} {
    lindex [dict get $::points $point results $dead] 0
}

# ----------------------------------------------------------------------------
# Coarse grid, then bisection of both 10 % edges and of the least value
# ----------------------------------------------------------------------------

set jobs {}
foreach point [dict keys $points] {
    foreach dead $grid {
        lappend jobs [list $point $dead]
    }
}
run_all $jobs

# brackets from the grid: falling edge, rising edge, least value
set brackets [dict create]
foreach point [dict keys $points] {
    set values {}
    foreach dead $grid {
        lappend values [value $point $dead]
    }
    set best 0
    for {set index 1} {$index < [llength $grid]} {incr index} {
        if {[lindex $values $index] < [lindex $values $best]} {
            set best $index
        }
    }
    set fall {}
    set rise {}
    if {[lindex $values $best] <= $limit} {
        for {set index $best} {$index > 0} {incr index -1} {
            if {[lindex $values [expr {$index - 1}]] > $limit} {
                set fall [list [lindex $grid [expr {$index - 1}]] [lindex $grid $index]]
                break
            }
        }
        for {set index $best} {$index < [llength $grid] - 1} {incr index} {
            if {[lindex $values [expr {$index + 1}]] > $limit} {
                set rise [list [lindex $grid $index] [lindex $grid [expr {$index + 1}]]]
                break
            }
        }
    }
    set low  [lindex $grid [expr {max(0, $best - 1)}]]
    set high [lindex $grid [expr {min([llength $grid] - 1, $best + 1)}]]
    dict set brackets $point [dict create fall $fall rise $rise least [list $low $high]]
}

for {set step 0} {$step < $steps} {incr step} {
    set jobs {}
    dict for {point bracket} $brackets {
        foreach edge {fall rise} {
            if {[dict get $bracket $edge] ne ""} {
                lassign [dict get $bracket $edge] a b
                lappend jobs [list $point [expr {($a + $b) / 2.0}]]
            }
        }
        lassign [dict get $bracket least] a b
        lappend jobs [list $point [expr {$a + ($b - $a) / 3.0}]] [list $point [expr {$b - ($b - $a) / 3.0}]]
    }
    run_all $jobs
    dict for {point bracket} $brackets {
        foreach edge {fall rise} {
            if {[dict get $bracket $edge] ne ""} {
                lassign [dict get $bracket $edge] a b
                set middle [expr {($a + $b) / 2.0}]
                set inside [expr {[value $point $middle] <= $limit}]
                if {($edge eq "fall") == $inside} {
                    dict set brackets $point $edge [list $a $middle]
                } else {
                    dict set brackets $point $edge [list $middle $b]
                }
            }
        }
        lassign [dict get $bracket least] a b
        set left  [expr {$a + ($b - $a) / 3.0}]
        set right [expr {$b - ($b - $a) / 3.0}]
        if {[value $point $left] <= [value $point $right]} {
            dict set brackets $point least [list $a $right]
        } else {
            dict set brackets $point least [list $left $b]
        }
    }
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

# The inner end of an edge's bracket, or where the window runs past the grid.
proc edge_text {bracket inner best beyond} {
    if {$bracket ne ""} {
        return [format %.2f [lindex $bracket $inner]]
    }
    expr {$best <= $::limit ? $beyond : "-"}
}

puts "# dead_scan.tab   deadtime scan of the extracted bridge, generated"
puts "# Generated by benches/study/dead_scan.tcl on the extraction of"
puts "# signoff sim signoff/txstage.toml bridge_open, each run 12 cycles from the"
puts "# tank preset, run [clock format [clock seconds] -format %Y-%m-%d] on the design committed with this table."
puts "# X_D [format %.3f [dict get $sizing x_d]] ohm, R_RECT,nom\
    [format %.2f [dict get $sizing rrect_nom]] ohm, [dict get $sizing pmos_fingers] PMOS and\
    [dict get $sizing nmos_fingers] NMOS stripes of 400 um."
puts "# best: least vds_on_pct found, at the deadtime dead_ns. window_ns: span of"
puts "# deadtime with vds_on_pct at most 10, from its falling to its rising edge."
puts "# predicted_ns: swadt's bench deadtime. efficiency at the best deadtime."
puts [format "# %-24s %8s %8s %10s %10s %10s %12s %10s" point best dead_ns window_ns from_ns to_ns predicted_ns efficiency]
dict for {point bracket} $brackets {
    set best {}
    dict for {dead result} [dict get $points $point results] {
        if {$best eq "" || [lindex $result 0] < [lindex $best 1]} {
            set best [list $dead [lindex $result 0] [lindex $result 1]]
        }
    }
    regexp {^(\w+)_k_([0-9.]+)_vdd_([0-9.]+)$} $point -> corner k vdd
    set predicted ""
    foreach preset [dict get $sizing presets] {
        if {[dict get $preset corner] eq $corner && [dict get $preset k] == $k
                && [dict get $preset vdd] == $vdd} {
            set predicted [format %.2f [expr {[dict get $preset tdead] * 1e9}]]
        }
    }
    set from [edge_text [dict get $bracket fall] 1 [lindex $best 1] "<[lindex $grid 0]"]
    set to   [edge_text [dict get $bracket rise] 0 [lindex $best 1] ">[lindex $grid end]"]
    set width [expr {[string is double -strict $from] && [string is double -strict $to]
        ? [format %.2f [expr {$to - $from}]] : "-"}]
    puts [format "  %-24s %8.2f %8.2f %10s %10s %10s %12s %10.2f" $point [lindex $best 1] \
        [lindex $best 0] $width $from $to $predicted [lindex $best 2]]
}
