# ============================================================================
# chartable.tcl   reader of the sg13_hv switch characterisation table
# ============================================================================

namespace eval swadt::chartable {}

set swadt::chartable::corners  {tt ss_hot ff_cold}
set swadt::chartable::temps    {tt 27 ss_hot 125 ff_cold -40}
set swadt::chartable::supplies {2.5 3.3}
set swadt::chartable::devices  {nmos pmos}
set swadt::chartable::columns  {l_um ron_ohm_um cg_f_um cd_f_um vth_v}

# ----------------------------------------------------------------------------
# Rows of a table file
# ----------------------------------------------------------------------------
# Returns {number corner supply fields} for each row that is not blank or a
# comment, after checking its field count, corner and supply.

proc swadt::chartable::rows {path what count} {
    variable corners
    variable supplies
    if {[catch {open $path r} channel]} {
        error "$path: cannot open $what: $channel"
    }
    set text [::read $channel]
    close $channel

    set rows   {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "$path:$number: $count fields expected, found [llength $fields]"
        }
        lassign $fields corner vdd
        if {$corner ni $corners} {
            error "$path:$number: unknown corner $corner"
        }
        set supply [lsearch -inline -exact $supplies $vdd]
        if {$supply eq ""} {
            error "$path:$number: unknown supply $vdd (rows are at [join $supplies { and }] V)"
        }
        lappend rows [list $number $corner $supply $fields]
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Read and check one table
# ----------------------------------------------------------------------------
# Rows are keyed "corner vdd device" with vdd as listed above. A row that is
# missing, repeated, unknown or holds anything but positive numbers fails
# the read, and so does a device whose gate length differs between rows.

proc swadt::chartable::read {path} {
    variable corners
    variable supplies
    variable devices
    variable columns

    set table [dict create]
    set lines [dict create]
    foreach row [rows $path "characterisation table" [expr {3 + [llength $columns]}]] {
        lassign $row number corner supply fields
        set where  "$path:$number"
        set device [lindex $fields 2]
        if {$device ni $devices} {
            error "$where: unknown device $device"
        }
        set key [list $corner $supply $device]
        if {[dict exists $lines $key]} {
            error "$where: duplicate row $key, first on line [dict get $lines $key]"
        }
        dict set lines $key $number

        set row [dict create]
        foreach column $columns value [lrange $fields 3 end] {
            if {![regexp $::swadt::spec::number_pattern $value] || $value <= 0} {
                error "$where: $column: not a positive number ($value)"
            }
            dict set row $column [expr {double($value)}]
        }
        dict set table $key $row
    }

    # every row present
    foreach corner $corners {
        foreach supply $supplies {
            foreach device $devices {
                if {![dict exists $table [list $corner $supply $device]]} {
                    error "$path: missing row $corner $supply $device"
                }
            }
        }
    }

    # one gate length a device
    foreach device $devices {
        set lengths {}
        dict for {key row} $table {
            if {[lindex $key 2] eq $device} {
                lappend lengths [dict get $row l_um]
            }
        }
        if {[llength [lsort -unique -real $lengths]] != 1} {
            error "$path: $device: l_um differs between rows ([lsort -unique -real $lengths])"
        }
    }
    return $table
}

# ----------------------------------------------------------------------------
# One value at a corner and supply
# ----------------------------------------------------------------------------
# The spec supplies must be exactly the characterised ones, because a value
# between rows is never interpolated.

proc swadt::chartable::value {table corner vdd device column} {
    variable supplies
    foreach supply $supplies {
        if {$supply == $vdd} {
            return [dict get $table [list $corner $supply $device] $column]
        }
    }
    error "no characterisation at $vdd V (the table holds [join $supplies { and }] V)"
}

# ----------------------------------------------------------------------------
# Temperature of a corner, as the sign-off corners set it
# ----------------------------------------------------------------------------

proc swadt::chartable::temperature {corner} {
    variable temps
    if {![dict exists $temps $corner]} {
        error "unknown corner $corner"
    }
    dict get $temps $corner
}

# ----------------------------------------------------------------------------
# Transition charge table
# ----------------------------------------------------------------------------
# Rows are "corner vdd share density q": the PMOS share of the switch width,
# the tank current in uA per um of switch width and the charge in fC per um.
# Every corner and supply must hold the same complete grid, at least two
# shares and two densities, and q must rise with the density.

proc swadt::chartable::read_charge {path} {
    variable corners
    variable supplies

    set rows  [dict create]
    set lines [dict create]
    foreach row [rows $path "transition charge table" 5] {
        lassign $row number corner supply fields
        set where "$path:$number"
        lassign $fields - - share density charge
        foreach name {share density charge} {
            set value [set $name]
            if {![regexp $::swadt::spec::number_pattern $value] || $value <= 0} {
                error "$where: $name: not a positive number ($value)"
            }
        }
        if {$share >= 1} {
            error "$where: share: $share is not below 1"
        }
        set key [list $corner $supply [expr {double($share)}] [expr {double($density)}]]
        if {[dict exists $lines $key]} {
            error "$where: duplicate row [lrange $fields 0 3], first on line [dict get $lines $key]"
        }
        dict set lines $key $number
        dict set rows $corner $supply [expr {double($share)}] [expr {double($density)}] \
            [expr {double($charge)}]
    }

    # one complete grid for every corner and supply
    set grid {}
    foreach corner $corners {
        foreach supply $supplies {
            if {![dict exists $rows $corner $supply]} {
                error "$path: no rows for $corner $supply V"
            }
            set shares [lsort -real [dict keys [dict get $rows $corner $supply]]]
            set densities {}
            foreach share $shares {
                lappend densities [lsort -real [dict keys [dict get $rows $corner $supply $share]]]
            }
            set this [list $shares [lsort -unique $densities]]
            if {[llength [lindex $this 1]] != 1} {
                error "$path: $corner $supply V: the shares do not hold the same densities"
            }
            set this [list $shares [lindex $this 1 0]]
            if {$grid eq ""} {
                set grid $this
            } elseif {$grid ne $this} {
                error "$path: $corner $supply V: grid differs from [lindex $corners 0] [lindex $supplies 0] V"
            }
        }
    }
    lassign $grid shares densities
    if {[llength $shares] < 2 || [llength $densities] < 2} {
        error "$path: at least two shares and two densities are needed"
    }
    foreach corner $corners {
        foreach supply $supplies {
            foreach share $shares {
                set last 0.0
                foreach density $densities {
                    set charge [dict get $rows $corner $supply $share $density]
                    if {$charge <= $last} {
                        error "$path: $corner $supply V share $share: q does not rise with the density"
                    }
                    set last $charge
                }
            }
        }
    }
    dict create path $path shares $shares densities $densities rows $rows
}

# ----------------------------------------------------------------------------
# Charge per um at one share and density
# ----------------------------------------------------------------------------
# Linear between the grid points in share and in density. A point outside
# the grid is refused, never extrapolated.

proc swadt::chartable::charge {table corner vdd share density} {
    variable supplies
    set supply ""
    foreach candidate $supplies {
        if {$candidate == $vdd} {
            set supply $candidate
        }
    }
    if {$supply eq ""} {
        error "no transition charge at $vdd V (the table holds [join $supplies { and }] V)"
    }
    set shares    [dict get $table shares]
    set densities [dict get $table densities]
    lassign [bracket $shares $share] s1 s2 fs
    if {$s1 eq ""} {
        error [format "PMOS share %.3f outside the characterised %.3f..%.3f of %s\
            (fingers_max, finger_width_max or the leaves)" $share [lindex $shares 0] \
            [lindex $shares end] [dict get $table path]]
    }
    lassign [bracket $densities $density] d1 d2 fd
    if {$d1 eq ""} {
        error [format "tank current density %.3g uA/um outside the characterised %g..%g of %s" \
            $density [lindex $densities 0] [lindex $densities end] [dict get $table path]]
    }
    set rows [dict get $table rows $corner $supply]
    set low  [expr {(1 - $fd) * [dict get $rows $s1 $d1] + $fd * [dict get $rows $s1 $d2]}]
    set high [expr {(1 - $fd) * [dict get $rows $s2 $d1] + $fd * [dict get $rows $s2 $d2]}]
    expr {(1 - $fs) * $low + $fs * $high}
}

# Returns the grid values around a value and its fraction between them, or
# an empty list when the value lies outside the grid.
proc swadt::chartable::bracket {values value} {
    if {$value < [lindex $values 0] - 1e-9 || $value > [lindex $values end] + 1e-9} {
        return {}
    }
    for {set index 1} {$index < [llength $values]} {incr index} {
        set upper [lindex $values $index]
        if {$value <= $upper + 1e-9 || $index == [llength $values] - 1} {
            set lower [lindex $values [expr {$index - 1}]]
            set fraction [expr {min(1.0, max(0.0, ($value - $lower) / ($upper - $lower)))}]
            return [list $lower $upper $fraction]
        }
    }
}
