# ============================================================================
# prediction.tcl   predicted loop figures against the sign-off transient
# ============================================================================
# usage: tclsh checks/prediction.tcl SIZING VALUES_CSV

source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace eval swadt::prediction {
    namespace import ::swadt::check::*
}

# figure of loop_predict, sign-off row
set swadt::prediction::figures {
    lock_cycles  lock
    fu_khz       loop_bandwidth
}

# sign-off row, bench that prints its figure
set swadt::prediction::benches {
    lock            start
    loop_bandwidth  loopstep
}

set swadt::prediction::limit  0.30
set swadt::prediction::header {row where value unit netlist}

# ----------------------------------------------------------------------------
# Prediction of the sizing dict
# ----------------------------------------------------------------------------
proc swadt::prediction::read_sizing {path} {
    set sizing [sizing $path]
    if {![dict exists $sizing loop_predict]} {
        error "$path: sizing has no loop_predict"
    }
    check_predict [dict get $sizing loop_predict] $path
}

proc swadt::prediction::check_predict {predict {source loop_predict}} {
    variable figures
    if {[catch {dict size $predict}]} {
        error "$source: loop_predict is not a dict"
    }
    if {![dict exists $predict corner] || ![regexp {^\w+$} [dict get $predict corner]]} {
        error "$source: loop_predict has no corner"
    }
    foreach key [list k vdd {*}[dict keys $figures]] {
        if {![dict exists $predict $key]} {
            error "$source: loop_predict has no $key"
        }
        set value [dict get $predict $key]
        if {![is_number $value] || $value <= 0} {
            error "$source: loop_predict $key is not a positive number ($value)"
        }
    }
    return $predict
}

# ----------------------------------------------------------------------------
# Rows of the sign-off values
# ----------------------------------------------------------------------------
# Returns {number row where value unit netlist} for each line after the
# header. Fields may be quoted, and a line of any other field count fails.

proc swadt::prediction::fields {line} {
    set fields {}
    set field  ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$quoted} {
            if {$char ne "\""} {
                append field $char
            } elseif {[string index $line $i+1] eq "\""} {
                append field \"
                incr i
            } else {
                set quoted 0
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        return {}
    }
    lappend fields $field
}

proc swadt::prediction::read_values {path} {
    variable header
    set lines [split [text $path "values file"] \n]

    set first [string trimright [lindex $lines 0] \r]
    if {[fields $first] ne $header} {
        error "$path:1: header [join $header ,] expected, found '$first'"
    }

    set rows   {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line \r]
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [fields $line]
        if {[llength $fields] != [llength $header]} {
            error "$path:$number: [llength $header] fields expected, found '$line'"
        }
        lappend rows [list $number {*}$fields]
    }
    return $rows
}

# Corner and key=value words of a where field, {corner tt k 0.12 vdd 3.3}
proc swadt::prediction::point {where} {
    set point [dict create]
    foreach word [regexp -all -inline {\S+} $where] {
        if {[regexp {^(\w+)=(.*)$} $word -> key value]} {
            if {[dict exists $point $key] || ![is_number $value]} {
                return {}
            }
            dict set point $key $value
        } elseif {[dict exists $point corner]} {
            return {}
        } else {
            dict set point corner $word
        }
    }
    return $point
}

# ----------------------------------------------------------------------------
# Measured value of one row at one point
# ----------------------------------------------------------------------------
# Points match by corner name and by the numbers of k and vdd, so 0.12 and
# 0.120 are one point. Lines of the row whose where field cannot be read
# fail, because the wanted point could hide among them.

proc swadt::prediction::measured {rows name predict {source values}} {
    set corner [dict get $predict corner]
    set k      [dict get $predict k]
    set vdd    [dict get $predict vdd]
    set label  "$corner k=$k vdd=$vdd"

    set found {}
    foreach row $rows {
        lassign $row number row_name where value
        if {$row_name ne $name} {
            continue
        }
        set point [point $where]
        if {![dict exists $point corner] || ![dict exists $point k] || ![dict exists $point vdd]
                || [dict size $point] != 3} {
            error "$source:$number: row $name has an unreadable point '$where'"
        }
        if {[dict get $point corner] eq $corner && [dict get $point k] == $k
                && [dict get $point vdd] == $vdd} {
            lappend found $number $value
        }
    }

    if {[llength $found] == 0} {
        error "$source: no row $name at $label"
    }
    if {[llength $found] > 2} {
        error "$source: row $name at $label is repeated on lines [join [dict keys $found] {, }]"
    }
    lassign $found number value
    if {![is_number $value]} {
        error "$source:$number: $name at $label is not a number ($value)"
    }
    if {$value <= 0} {
        error "$source:$number: $name at $label is not above zero ($value)"
    }
    return $value
}

# signoff leaves a row out of values.csv when one of its points gave no
# value, so the figure is then read from the bench's own log of the point,
# SPEC/BENCH/CORNER_k_K_vdd_VDD/run.log, as the bench printed it.
proc swadt::prediction::logged {folder name figure predict} {
    variable benches
    set point [format "%s_k_%s_vdd_%s" [dict get $predict corner] [dict get $predict k] \
        [dict get $predict vdd]]
    set path [file join $folder [dict get $benches $name] $point run.log]
    set found [regexp -all -inline -line "^$figure = (\\S+)\$" [text $path "bench log"]]
    if {[llength $found] != 2} {
        error "$path: [expr {[llength $found] / 2}] lines '$figure = number' where one is needed"
    }
    set value [lindex $found 1]
    if {![is_number $value] || $value <= 0} {
        error "$path: $figure is not a number above zero ($value)"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
# Returns a dict of figures {name {predicted measured error}}, the worst
# figure, and pass 1 or 0. On equal errors the first figure is the worst.

proc swadt::prediction::compare {predict rows {source values} {folder ""}} {
    variable figures
    variable limit
    check_predict $predict

    set result [dict create figures {} worst {} pass 1]
    set worst  -1.0
    dict for {figure name} $figures {
        set predicted [dict get $predict $figure]
        if {[catch {measured $rows $name $predict $source} measured]} {
            if {$folder eq "" || ![string match "*: no row $name at *" $measured]} {
                error $measured
            }
            if {[catch {logged $folder $name $figure $predict} value]} {
                error "$measured; $value"
            }
            set measured $value
        }
        set error     [expr {($predicted - $measured) / double($measured)}]
        dict set result figures $figure [list $predicted $measured $error]
        if {abs($error) > $worst} {
            set worst [expr {abs($error)}]
            dict set result worst $figure
        }
        if {abs($error) > $limit} {
            dict set result pass 0
        }
    }
    return $result
}

proc swadt::prediction::report {result} {
    variable limit
    set lines {}
    dict for {figure values} [dict get $result figures] {
        lassign $values predicted measured error
        lappend lines [format "%-12s predicted %10s   measured %10s   error %+7.1f %%" \
            $figure $predicted $measured [expr {100 * $error}]]
    }
    set worst [dict get $result worst]
    set error [lindex [dict get $result figures $worst] 2]
    set text  [format "%s %+.1f %%" $worst [expr {100 * $error}]]
    lappend lines "worst:       $text"
    if {[dict get $result pass]} {
        lappend lines "prediction: PASS"
    } else {
        lappend lines [format "prediction: FAIL (%s, limit %g %%)" $text [expr {100 * $limit}]]
    }
    join $lines \n
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
# Any error, expected or not, ends as a FAIL line with exit status 1.

proc swadt::prediction::main {arguments} {
    if {[llength $arguments] != 2} {
        puts "usage: tclsh checks/prediction.tcl SIZING VALUES_CSV"
        puts "prediction: FAIL (two arguments expected)"
        return 1
    }
    lassign $arguments sizing values
    if {[catch {
        set predict [read_sizing $sizing]
        set result  [compare $predict [read_values $values] $values [file dirname $values]]
    } message]} {
        puts "prediction: FAIL ($message)"
        return 1
    }
    puts [report $result]
    expr {[dict get $result pass] ? 0 : 1}
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [swadt::prediction::main $::argv]
}
