# ============================================================================
# preset_compare.tcl   tank current of the preset against long runs
# ============================================================================
# usage: tclsh benches/study/preset_compare.tcl FOLDER

set study [lindex $argv 0]
namespace eval loaded {source build/sizing/tx100mw.tcl}

puts [format "%-24s %10s %10s %8s %10s %10s %8s" point preset_ma run_ma off_pct preset_deg run_deg off_deg]
foreach folder [lsort [glob -directory $study -type d *_k_*]] {
    regexp {(\w+)_k_([0-9.]+)_vdd_([0-9.]+)$} $folder -> corner k vdd
    set channel [open [file join $folder run.log]]
    set log [read $channel]
    close $channel
    foreach name {i1_pk i1_re i1_im} {
        if {![regexp -line "^$name = (\\S+)" $log -> $name]} {
            error "$folder: no $name in run.log"
        }
    }
    set found 0
    foreach preset [dict get $loaded::sizing presets] {
        if {[dict get $preset corner] eq $corner && [dict get $preset k] == $k
                && [dict get $preset vdd] == $vdd} {
            set phase [expr {atan2($i1_im, $i1_re) * 180 / acos(-1)}]
            puts [format "%-24s %10.2f %10.2f %8.2f %10.2f %10.2f %8.2f" [file tail $folder] \
                [expr {[dict get $preset i1_pk] * 1e3}] [expr {$i1_pk * 1e3}] \
                [expr {100 * ([dict get $preset i1_pk] / $i1_pk - 1)}] \
                [dict get $preset i1_deg] $phase [expr {[dict get $preset i1_deg] - $phase}]]
            set found 1
        }
    }
    if {!$found} {
        error "$folder: no preset for $corner, $k, $vdd V"
    }
}
