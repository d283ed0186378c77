# ============================================================================
# chartable.tcl   reader of the sg13_hv switch characterisation table
# ============================================================================

namespace eval swadt::chartable {}

set swadt::chartable::corners  {tt ss_hot ff_cold}
set swadt::chartable::supplies {2.5 3.3}
set swadt::chartable::devices  {nmos pmos}
set swadt::chartable::columns  {l_um ron_ohm_um cg_f_um cd_f_um vth_v}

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

    if {[catch {open $path r} channel]} {
        error "$path: cannot open characterisation table: $channel"
    }
    set text [::read $channel]
    close $channel

    set table  [dict create]
    set lines  [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set where  "$path:$number"
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3 + [llength $columns]} {
            error "$where: [expr {3 + [llength $columns]}] fields expected, found [llength $fields]"
        }
        lassign $fields corner vdd device
        if {$corner ni $corners} {
            error "$where: unknown corner $corner"
        }
        set supply [lsearch -inline -exact $supplies $vdd]
        if {$supply eq ""} {
            error "$where: unknown supply $vdd (rows are at [join $supplies { and }] V)"
        }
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
