# -----------------------------------------------------------------------------
# run.tcl   sg13_hv switch characterisation runner
# -----------------------------------------------------------------------------

namespace eval char {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable parallel 4

    # characterisation sets: deck, its includes and its table
    variable sets {
        mos_hv {deck mos_hv.sp includes {mos_hv_switch.sp} table char/mos_hv.tab}
        qtrans {deck qtrans.sp includes {qtrans_core.sp}   table char/qtrans.tab}
    }
    variable set      mos_hv
    variable deck     mos_hv.sp
    variable includes {mos_hv_switch.sp}
    variable table    char/mos_hv.tab

    # corner, MOS section, temperature
    variable corners {
        tt      mos_tt  27
        ss_hot  mos_ss  125
        ff_cold mos_ff  -40
    }
    variable supplies {2.5 3.3}
    variable devices  {nmos pmos}
    variable figures  {l_um ron_ohm_um cg_f_um cd_f_um vth_v}

    # grid of the transition charge deck
    variable shares    3
    variable densities 6
}

# Selects the deck, includes and table of one set.
proc char::use {name} {
    variable sets
    variable set
    variable deck
    variable includes
    variable table
    if {![dict exists $sets $name]} {
        error "unknown characterisation set $name (sets: [join [dict keys $sets] {, }])"
    }
    set set $name
    dict with sets $name {}
}

# -----------------------------------------------------------------------------
# Names and folders
# -----------------------------------------------------------------------------

proc char::names {} {
    variable set
    variable devices
    variable figures
    variable shares
    variable densities
    set names {}
    if {$set eq "qtrans"} {
        for {set share 1} {$share <= $shares} {incr share} {
            lappend names share_$share
        }
        for {set density 1} {$density <= $densities} {incr density} {
            lappend names density_$density
        }
        for {set share 1} {$share <= $shares} {incr share} {
            for {set density 1} {$density <= $densities} {incr density} {
                lappend names q_$share$density
            }
        }
        return $names
    }
    foreach device $devices {
        foreach figure $figures {
            lappend names ${device}_$figure
        }
    }
    return $names
}

proc char::corner {name} {
    variable corners
    foreach {corner section temperature} $corners {
        if {$corner eq $name} {
            return [list $section $temperature]
        }
    }
    error "unknown corner $name"
}

proc char::folder {name vdd} {
    variable root
    variable set
    return [file join $root build char ${set}_${name}_$vdd]
}

# -----------------------------------------------------------------------------
# Run folder
# -----------------------------------------------------------------------------

# Writes the corner file and copies the decks and the kit's .spiceinit.
proc char::prepare {folder deck name vdd {params {}}} {
    variable root
    variable includes
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set ngspice [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set spiceinit [file join $ngspice .spiceinit]
    set library   [file join $ngspice models cornerMOShv.lib]
    foreach path [list $spiceinit $library] {
        if {![file readable $path]} {
            error "missing kit file $path"
        }
    }
    lassign [corner $name] section temperature

    file mkdir $folder
    file copy -force $spiceinit [file join $folder .spiceinit]
    foreach source [list $deck {*}$includes] {
        file copy -force [file join $root char $source] [file join $folder $source]
    }

    set channel [open [file join $folder corner.sp] w]
    puts $channel "* $name at $vdd V, written by char/run.tcl"
    puts $channel ".lib $library $section"
    puts $channel ".temp $temperature"
    puts $channel ".param vdd = $vdd"
    foreach {key value} $params {
        puts $channel ".param $key = $value"
    }
    close $channel
}

# -----------------------------------------------------------------------------
# ngspice
# -----------------------------------------------------------------------------

proc char::launch {folder deck} {
    set here [pwd]
    cd $folder
    set status [catch {open |[list env PDK=ihp-sg13g2 ngspice -b $deck 2>@1] r} channel]
    cd $here
    if {$status} {
        error "cannot start ngspice in $folder: $channel"
    }
    fconfigure $channel -blocking 0
    return $channel
}

# Reads the rest of a finished pipe and reports a non-zero exit.
proc char::finish {channel} {
    fconfigure $channel -blocking 1
    set text [read $channel]
    set status [catch {close $channel} message]
    return [list $text [expr {$status ? $message : ""}]]
}

proc char::write_log {folder text} {
    set channel [open [file join $folder ngspice.log] w]
    puts -nonewline $channel $text
    close $channel
}

# One run in the foreground, used by the tests.
proc char::simulate {folder deck} {
    set channel [launch $folder $deck]
    fconfigure $channel -blocking 1
    lassign [finish $channel] text failure
    write_log $folder $text
    if {$failure ne ""} {
        error "ngspice failed in $folder: $failure"
    }
    return $text
}

# -----------------------------------------------------------------------------
# Log parser
# -----------------------------------------------------------------------------

# Returns a dict of the named figures from an ngspice log. Refuses a log with
# an ngspice error, an analysis at another temperature, or a figure that is
# missing, repeated, not a finite number or not positive.
proc char::parse {text names temperature} {
    set patterns {
        {(?i)\merror\M}
        {(?i)\mfailed\M}
        {(?i)\mfatal\M}
        {(?i)\maborted\M}
        {(?i)timestep too small}
        {(?i)cannot compute}
        {(?i)undefined parameter}
        {(?i)expression err}
        {(?i)not available or has zero length}
        {(?i)unknown subckt}
        {(?i)could not find}
        {(?i)no such}
    }
    set values [dict create]
    set analyses 0
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        foreach pattern $patterns {
            if {[regexp $pattern $line]} {
                error "ngspice error at log line $lineno: [string trim $line]"
            }
        }
        if {[regexp {Doing analysis at TEMP = (\S+)} $line -> value]} {
            if {![string is double -strict $value]
                || abs($value - $temperature) > 1e-6} {
                error "analysis at $value C, expected $temperature C"
            }
            incr analyses
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $values $name]} {
            error "figure $name repeated at log line $lineno"
        }
        if {![regexp $number $value]} {
            error "figure $name is not a number: $value"
        }
        if {$value <= 0} {
            error "figure $name is not positive: $value"
        }
        dict set values $name $value
    }
    if {$analyses == 0} {
        error "no analysis in the log"
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "figure $name missing from the log"
        }
    }
    return $values
}

# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

proc char::row {fields} {
    set widths {9 6 8 7 12 11 11 0}
    set line "  "
    foreach field $fields width $widths {
        append line [format %-*s $width $field]
    }
    return [string trimright $line]
}

proc char::banner {title rerun} {
    variable deck
    variable includes
    set rule "# [string repeat - 77]"
    list $rule "# $title" $rule \
        "# Generated by char/run.tcl from char/$deck ([join $includes {, }]). Do not edit," \
        "# rerun `$rerun` instead."
}

proc char::write_table {path results} {
    variable set
    if {$set eq "qtrans"} {
        return [write_charge $path $results]
    }
    variable corners
    variable supplies
    variable devices
    variable figures
    variable deck
    variable includes
    set lines [banner "mos_hv.tab   sg13_hv switch characterisation table" "tclsh char/run.tcl"]
    lappend lines "# Device geometry as set in char/mos_hv_switch.sp."
    lappend lines "# corner   vdd   device  l_um   ron_ohm_um  cg_f_um    cd_f_um    vth_v"
    foreach {name section temperature} $corners {
        foreach vdd $supplies {
            set values [dict get $results $name $vdd]
            foreach device $devices {
                set fields [list $name $vdd $device]
                foreach figure $figures {
                    set value [dict get $values ${device}_$figure]
                    lappend fields [format %.4g $value]
                }
                lappend lines [row $fields]
            }
        }
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc char::write_charge {path results} {
    variable corners
    variable supplies
    variable deck
    variable includes
    variable shares
    variable densities
    set lines [banner "qtrans.tab   transition charge of the cross-connected bridge" \
        "tclsh char/run.tcl qtrans"]
    lappend lines "# share: PMOS width over the total switch width. density: tank current per um"
    lappend lines "# of total switch width. q: charge drawn from that current per um of total"
    lappend lines "# switch width, from the NMOS gate's fall until the other drain crosses 0 V."
    lappend lines "# corner   vdd   share   density_ua_um  q_fc_um"
    foreach {name section temperature} $corners {
        foreach vdd $supplies {
            set values [dict get $results $name $vdd]
            for {set share 1} {$share <= $shares} {incr share} {
                for {set density 1} {$density <= $densities} {incr density} {
                    set line "  [format %-9s $name][format %-6s $vdd]"
                    append line [format %-8.4f [dict get $values share_$share]]
                    append line [format %-15.4g [dict get $values density_$density]]
                    append line [format %.4g [dict get $values q_$share$density]]
                    lappend lines $line
                }
            }
        }
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

proc char::main {names} {
    variable sets
    if {[llength $names] == 0} {
        set names [dict keys $sets]
    }
    foreach name $names {
        use $name
        if {[run] != 0} {
            return 1
        }
    }
    return 0
}

proc char::run {} {
    variable root
    variable deck
    variable corners
    variable supplies
    variable parallel
    variable table
    variable done

    set pending {}
    foreach {name section temperature} $corners {
        foreach vdd $supplies {
            lappend pending [list $name $vdd]
        }
    }

    # parallel runs, one folder each
    set running [dict create]
    set results [dict create]
    set failures {}
    while {[llength $pending] > 0 || [dict size $running] > 0} {
        while {[llength $pending] > 0 && [dict size $running] < $parallel} {
            set pending [lassign $pending job]
            lassign $job name vdd
            set folder [folder $name $vdd]
            if {[catch {
                prepare $folder $deck $name $vdd
                set channel [launch $folder $deck]
            } message]} {
                lappend failures "$name $vdd: $message"
                continue
            }
            fileevent $channel readable [list set ::char::done $channel]
            dict set running $channel [list $name $vdd $folder [clock milliseconds] ""]
        }
        if {[dict size $running] == 0} {
            break
        }

        vwait ::char::done
        set channel $done
        lassign [dict get $running $channel] name vdd folder start text
        append text [read $channel]
        if {![eof $channel]} {
            dict set running $channel [list $name $vdd $folder $start $text]
            continue
        }
        dict unset running $channel
        lassign [finish $channel] rest failure
        append text $rest
        write_log $folder $text
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        lassign [corner $name] section temperature
        if {$failure ne ""} {
            lappend failures "$name $vdd: ngspice exit: $failure"
        } elseif {[catch {parse $text [names] $temperature} values]} {
            lappend failures "$name $vdd: $values (see [file join $folder ngspice.log])"
        } else {
            dict set results $name $vdd $values
            puts [format "%-8s %s V  done in %.1f s" $name $vdd $seconds]
        }
    }

    if {[llength $failures] > 0} {
        foreach failure $failures {
            puts stderr "char: $failure"
        }
        puts stderr "char: [file join $root $table] not written"
        return 1
    }
    write_table [file join $root $table] $results
    puts "wrote $table"
    return 0
}

if {[info exists ::argv0]
    && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [char::main $::argv]
}
