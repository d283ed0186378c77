# -----------------------------------------------------------------------------
# run.tcl   switch and controller characterisation runner
# -----------------------------------------------------------------------------

namespace eval char {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable parallel 3

    # characterisation sets: deck, its includes, kit libraries and table
    variable sets {
        mos_hv {deck mos_hv.sp includes {mos_hv_switch.sp} libraries {mos} table char/mos_hv.tab}
        qtrans {deck qtrans.sp includes {qtrans_core.sp}   libraries {mos} table char/qtrans.tab}
        vcdl   {deck vcdl.sp   includes {benches/study/ctrl/ctrl_params.sp benches/study/ctrl/ctrl.spice}
                libraries {mos res cap} table char/vcdl.tab}
        logic  {deck logic.sp  includes {benches/study/ctrl/ctrl_params.sp benches/study/ctrl/ctrl.spice}
                libraries {mos res cap} table char/logic.tab}
        pump   {deck pump.sp   includes {benches/study/ctrl/ctrl_params.sp benches/study/ctrl/ctrl.spice}
                libraries {mos res cap} table char/pump.tab}
    }
    variable set       mos_hv
    variable deck      mos_hv.sp
    variable includes  {mos_hv_switch.sp}
    variable libraries {mos}
    variable table     char/mos_hv.tab

    # corner, MOS section, temperature
    variable corners {
        tt      mos_tt  27
        ss_hot  mos_ss  125
        ff_cold mos_ff  -40
    }

    # resistor and MIM sections of each corner
    variable passives {
        tt      {res res_typ cap cap_typ}
        ss_hot  {res res_wcs cap cap_wcs}
        ff_cold {res res_bcs cap cap_bcs}
    }

    variable supplies {2.5 3.3}
    variable devices  {nmos pmos}
    variable figures  {l_um ron_ohm_um cg_f_um cd_f_um vth_v}

    # grid of the transition charge deck
    variable shares    3
    variable densities 6

    # control voltages of the pump deck: pump_points steps of pump_step_v
    variable pump_points 21
    variable pump_step   0.1

    # figures of the controller's logic deck
    variable logic {
        pump_up_ua pump_dn_ua pump_bottom_v pump_top_v
        nonoverlap1_ns nonoverlap2_ns ckb_ns sense_ns
    }
}

# Selects the deck, includes and table of one set.
proc char::use {name} {
    variable sets
    variable set
    variable deck
    variable includes
    variable libraries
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

# The VCDL set's names depend on where its curve ends, so they take the
# number of points below vcdl_past_v.
proc char::names {{points 0}} {
    variable set
    variable devices
    variable figures
    variable shares
    variable densities
    variable logic
    set names {}
    if {$set eq "logic"} {
        return $logic
    }
    if {$set eq "pump"} {
        variable pump_points
        set names {pump_step_v}
        for {set point 0} {$point < $pump_points} {incr point} {
            lappend names pump_up_ua_$point pump_dn_ua_$point
        }
        return $names
    }
    if {$set eq "vcdl"} {
        set names {vcdl_step_v vcdl_past_v}
        for {set point 0} {$point < $points} {incr point} {
            lappend names vcdl_ns_$point
        }
        return $names
    }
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
# An include named with a folder is taken from that path in the project,
# any other from char/. Each is copied into the run folder under its own name.
proc char::prepare {folder deck name vdd {params {}}} {
    variable root
    variable includes
    variable libraries
    variable passives
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set ngspice   [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set spiceinit [file join $ngspice .spiceinit]
    set files     {mos cornerMOShv.lib res cornerRES.lib cap cornerCAP.lib}
    lassign [corner $name] section temperature
    set sections  [dict merge [dict create mos $section] [dict get $passives $name]]
    set paths     [list $spiceinit]
    foreach kind $libraries {
        lappend paths [file join $ngspice models [dict get $files $kind]]
    }
    foreach path $paths {
        if {![file readable $path]} {
            error "missing kit file $path"
        }
    }

    file mkdir $folder
    file copy -force $spiceinit [file join $folder .spiceinit]
    file copy -force [file join $root char $deck] [file join $folder $deck]
    foreach source $includes {
        if {[file tail $source] eq $source} {
            set source [file join char $source]
        }
        file copy -force [file join $root $source] [file join $folder [file tail $source]]
    }

    set channel [open [file join $folder corner.sp] w]
    puts $channel "* $name at $vdd V, written by char/run.tcl"
    foreach kind $libraries path [lrange $paths 1 end] {
        puts $channel ".lib $path [dict get $sections $kind]"
    }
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

# Figures of the selected set from one log. The VCDL log is read twice:
# first for the end of its curve, which gives the names of its points, then
# whole. A point past that end is refused, so the curve and its end agree.
proc char::figures {text temperature} {
    variable set
    if {$set ne "vcdl"} {
        return [parse $text [names] $temperature]
    }
    set head   [parse $text {vcdl_step_v vcdl_past_v} $temperature]
    set step   [dict get $head vcdl_step_v]
    set past   [dict get $head vcdl_past_v]
    set points [expr {round($past / $step)}]
    if {abs($points * $step - $past) > 1e-6 * $step} {
        error "figure vcdl_past_v is not on the grid of $step V: $past"
    }
    foreach {line point} [regexp -all -inline -line {^\s*vcdl_ns_(\d+)\s*=} $text] {
        if {$point >= $points} {
            error "figure vcdl_ns_$point lies past vcdl_past_v = $past"
        }
    }
    parse $text [names $points] $temperature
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
    set source "char/$deck ([join $includes {, }])."
    if {[string length $source] > 40} {
        return [list $rule "# $title" $rule "# Generated by char/run.tcl from char/$deck" \
            "# ([join $includes {, }])." "# Do not edit, rerun `$rerun` instead."]
    }
    list $rule "# $title" $rule \
        "# Generated by char/run.tcl from $source Do not edit," \
        "# rerun `$rerun` instead."
}

proc char::write_table {path results} {
    variable set
    switch -- $set {
        qtrans {return [write_charge $path $results]}
        vcdl   {return [write_vcdl $path $results]}
        logic  {return [write_logic $path $results]}
        pump   {return [write_pump $path $results]}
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

proc char::write_vcdl {path results} {
    variable corners
    variable supplies
    set lines [banner "vcdl.tab   VCDL stage delay against its control voltage" \
        "tclsh char/run.tcl vcdl"]
    lappend lines "# One stage of benches/study/ctrl/ctrl.spice, clocked at 6.78 MHz. delay: the"
    lappend lines "# clock's rise to the fall of the stage output, each at half the supply. The"
    lappend lines "# last row of each corner and supply is the first control voltage at which the"
    lappend lines "# delay passes half a period, where the clock's fall resets the stage first."
    lappend lines "# corner   vdd   vctrl_v  delay_ns"
    foreach {name section temperature} $corners {
        foreach vdd $supplies {
            set values [dict get $results $name $vdd]
            set step   [dict get $values vcdl_step_v]
            set points [expr {round([dict get $values vcdl_past_v] / $step)}]
            for {set point 0} {$point <= $points} {incr point} {
                set line "  [format %-9s $name][format %-6s $vdd]"
                append line [format %-9.2f [expr {$point * $step}]]
                if {$point < $points} {
                    append line [format %.3f [dict get $values vcdl_ns_$point]]
                } else {
                    append line past
                }
                lappend lines $line
            }
        }
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc char::write_pump {path results} {
    variable corners
    variable supplies
    variable pump_points
    variable pump_step
    set lines [banner "pump.tab   charge pump currents against the control voltage" \
        "tclsh char/run.tcl pump"]
    lappend lines "# The pump of benches/study/ctrl/ctrl.spice biased from its own VCDL, whose"
    lappend lines "# control voltage is swept. up, dn: the UP and DN currents with the output at"
    lappend lines "# half the supply."
    lappend lines "# corner   vdd   vctrl_v  up_ua    dn_ua"
    foreach {name section temperature} $corners {
        foreach vdd $supplies {
            set values [dict get $results $name $vdd]
            if {abs([dict get $values pump_step_v] - $pump_step) > 1e-9} {
                error "pump $name $vdd V: step [dict get $values pump_step_v] V, not $pump_step V"
            }
            for {set point 0} {$point < $pump_points} {incr point} {
                set line "  [format %-9s $name][format %-6s $vdd]"
                append line [format %-9.2f [expr {$point * $pump_step}]]
                append line [format %-9.3f [dict get $values pump_up_ua_$point]]
                append line [format %.3f [dict get $values pump_dn_ua_$point]]
                lappend lines $line
            }
        }
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc char::write_logic {path results} {
    variable corners
    variable supplies
    variable logic
    set lines [banner "logic.tab   charge pump, non-overlap and compensation delays" \
        "tclsh char/run.tcl logic"]
    lappend lines "# The blocks of benches/study/ctrl/ctrl.spice. up, dn: pump currents with the"
    lappend lines "# output at half the supply. bottom, top: output voltages where DN and UP fall"
    lappend lines "# 10 % below those. no1: CLK rise to ckd1 rise, no2: CLK fall to ckd2 rise,"
    lappend lines "# both with the NAND3 loads. ckb: CLK fall to ckb rise. cp: sense delay from"
    lappend lines "# the drain's fall to the rise of the sense inverter's output."
    lappend lines "# corner   vdd   up_ua   dn_ua   bottom_v  top_v   no1_ns  no2_ns  ckb_ns  cp_ns"
    set widths {8 8 10 8 8 8 8 0}
    foreach {name section temperature} $corners {
        foreach vdd $supplies {
            set values [dict get $results $name $vdd]
            set line "  [format %-9s $name][format %-6s $vdd]"
            foreach figure $logic width $widths {
                append line [format %-*.3f $width [dict get $values $figure]]
            }
            lappend lines [string trimright $line]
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
        } elseif {[catch {figures $text $temperature} values]} {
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
