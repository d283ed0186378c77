# ============================================================================
# prediction.test   prediction check limits, worst figure and refusals
# ============================================================================

package require tcltest 2.5
namespace import -force tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root checks prediction.tcl]

proc prediction_case {name} {
    file join $::cases $name
}

# Compares a prediction at tt, k = 0.12, 3.3 V with prediction_values.csv,
# where lock is 25 cycles and loop_bandwidth 500 kHz, and returns the pass
# flag and the worst figure.
proc prediction_verdict {lock_cycles fu_khz} {
    set predict [dict create corner tt vdd 3.3 k 0.12 lock_cycles $lock_cycles fu_khz $fu_khz]
    set result  [swadt::prediction::compare $predict \
        [swadt::prediction::read_values [prediction_case prediction_values.csv]]]
    list [dict get $result pass] [dict get $result worst]
}

# Runs the check as a command and returns its exit status and last line.
proc prediction_run {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root checks prediction.tcl] \
            {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "prediction.tcl did not run: $output"
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status [lindex [split [string trimright $output \n] \n] end]
}

# ----------------------------------------------------------------------------
# Limit of 30 %
# ----------------------------------------------------------------------------

test prediction-1.1 {lock predicted 29 % high passes} -body {
    prediction_verdict 32.25 500
} -result {1 lock_cycles}

test prediction-1.2 {lock predicted 31 % high fails} -body {
    prediction_verdict 32.75 500
} -result {0 lock_cycles}

test prediction-1.3 {lock predicted 29 % low passes} -body {
    prediction_verdict 17.75 500
} -result {1 lock_cycles}

test prediction-1.4 {lock predicted 31 % low fails} -body {
    prediction_verdict 17.25 500
} -result {0 lock_cycles}

test prediction-1.5 {bandwidth predicted 29 % high passes} -body {
    prediction_verdict 25 645
} -result {1 fu_khz}

test prediction-1.6 {bandwidth predicted 31 % high fails} -body {
    prediction_verdict 25 655
} -result {0 fu_khz}

test prediction-1.7 {bandwidth predicted 29 % low passes} -body {
    prediction_verdict 25 355
} -result {1 fu_khz}

test prediction-1.8 {bandwidth predicted 31 % low fails} -body {
    prediction_verdict 25 345
} -result {0 fu_khz}

# ----------------------------------------------------------------------------
# Worst figure
# ----------------------------------------------------------------------------

test prediction-2.1 {lock 20 % off, bandwidth 10 % off} -body {
    prediction_verdict 30 550
} -result {1 lock_cycles}

test prediction-2.2 {lock 10 % off, bandwidth 20 % off} -body {
    prediction_verdict 27.5 400
} -result {1 fu_khz}

test prediction-2.3 {both past the limit, bandwidth the worse} -body {
    prediction_verdict 35 750
} -result {0 fu_khz}

test prediction-2.4 {both past the limit, lock the worse} -body {
    prediction_verdict 15 650
} -result {0 lock_cycles}

test prediction-2.5 {report names the worst figure and its error} -body {
    set predict [swadt::prediction::read_sizing [prediction_case prediction_sizing.tcl]]
    swadt::prediction::report [swadt::prediction::compare $predict \
        [swadt::prediction::read_values [prediction_case prediction_values.csv]]]
} -match glob -result {lock_cycles *22.4*25*-10.4 %
fu_khz *574.0*500*+14.8 %
worst:*fu_khz +14.8 %
prediction: PASS}

# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

test prediction-3.1 {a missing sizing file} -body {
    swadt::prediction::read_sizing [file join [temporaryDirectory] no_sizing.tcl]
} -returnCodes error -match glob -result {*no_sizing.tcl: cannot open sizing file:*}

test prediction-3.2 {a missing values file} -body {
    swadt::prediction::read_values [file join [temporaryDirectory] no_values.csv]
} -returnCodes error -match glob -result {*no_values.csv: cannot open values file:*}

test prediction-3.3 {a sizing dict without loop_predict} -body {
    swadt::prediction::read_sizing [prediction_case prediction_no_predict.tcl]
} -returnCodes error -match glob -result {*prediction_no_predict.tcl: sizing has no loop_predict}

test prediction-3.4 {a loop prediction without fu_khz} -body {
    swadt::prediction::read_sizing [prediction_case prediction_no_fu.tcl]
} -returnCodes error -match glob -result {*prediction_no_fu.tcl: loop_predict has no fu_khz}

test prediction-3.5 {a loop prediction with a garbled lock count} -body {
    swadt::prediction::read_sizing [prediction_case prediction_garbled.tcl]
} -returnCodes error -match glob -result {*: loop_predict lock_cycles is not a positive number (twenty)}

test prediction-3.6 {a sizing file that does not evaluate} -setup {
    set path [makeFile "set sizing \{\n    loop_predict \{corner tt\}\n" prediction_open.tcl]
} -body {
    swadt::prediction::read_sizing $path
} -cleanup {
    removeFile prediction_open.tcl
} -returnCodes error -match glob -result {*prediction_open.tcl: sizing file does not set sizing:*}

test prediction-3.7 {values without the header} -body {
    swadt::prediction::read_values [prediction_case prediction_no_header.csv]
} -returnCodes error -match glob -result {*prediction_no_header.csv:1: header row,where,value,unit,netlist expected,*}

test prediction-3.8 {a missing row at the point} -body {
    prediction_run [prediction_case prediction_sizing.tcl] [prediction_case prediction_missing_row.csv]
} -match glob -result {1 {prediction: FAIL (*: no row loop_bandwidth at tt k=0.12 vdd=3.3; *loopstep/tt_k_0.12_vdd_3.3/run.log: cannot open bench log:*)}}

test prediction-3.9 {a row repeated at the point} -body {
    prediction_run [prediction_case prediction_sizing.tcl] [prediction_case prediction_duplicate.csv]
} -match glob -result {1 {prediction: FAIL (*: row lock at tt k=0.12 vdd=3.3 is repeated on lines 2, 4)}}

test prediction-3.10 {a garbled value at the point} -body {
    prediction_run [prediction_case prediction_sizing.tcl] [prediction_case prediction_garbled.csv]
} -match glob -result {1 {prediction: FAIL (*:2: lock at tt k=0.12 vdd=3.3 is not a number (abc))}}

test prediction-3.11 {an empty value at the point} -body {
    set predict [dict create corner tt vdd 3.3 k 0.3 lock_cycles 40 fu_khz 500]
    swadt::prediction::measured [swadt::prediction::read_values \
        [prediction_case prediction_values.csv]] lock $predict
} -returnCodes error -result {values:6: lock at tt k=0.3 vdd=3.3 is not a number ()}

test prediction-3.12 {a measured bandwidth of zero} -body {
    prediction_run [prediction_case prediction_sizing.tcl] [prediction_case prediction_zero.csv]
} -match glob -result {1 {prediction: FAIL (*:3: loop_bandwidth at tt k=0.12 vdd=3.3 is not above zero (0))}}

test prediction-3.13 {a row whose point cannot be read} -setup {
    set path [makeFile "row,where,value,unit,netlist\nlock,tt k=0.12 vdd=3.3V,25,cycles,layout" \
        prediction_point.csv]
} -body {
    prediction_run [prediction_case prediction_sizing.tcl] $path
} -cleanup {
    removeFile prediction_point.csv
} -match glob -result {1 {prediction: FAIL (*:2: row lock has an unreadable point 'tt k=0.12 vdd=3.3V')}}

test prediction-3.14 {a line of four fields} -setup {
    set path [makeFile "row,where,value,unit,netlist\nlock,tt k=0.12 vdd=3.3,25,cycles" \
        prediction_short.csv]
} -body {
    swadt::prediction::read_values $path
} -cleanup {
    removeFile prediction_short.csv
} -returnCodes error -match glob -result {*prediction_short.csv:2: 5 fields expected,*}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

test prediction-4.1 {a pass exits 0, k and vdd in either order} -body {
    prediction_run [prediction_case prediction_sizing.tcl] [prediction_case prediction_values.csv]
} -result {0 {prediction: PASS}}

test prediction-4.2 {a prediction past the limit exits 1} -setup {
    set path [makeFile "set sizing {loop_predict {corner tt vdd 3.3 k 0.12 lock_cycles 22.4 fu_khz 660}}" \
        prediction_high.tcl]
} -body {
    prediction_run $path [prediction_case prediction_values.csv]
} -cleanup {
    removeFile prediction_high.tcl
} -result {1 {prediction: FAIL (fu_khz +32.0 %, limit 30 %)}}

test prediction-4.3 {a missing sizing file exits 1} -body {
    prediction_run [file join [temporaryDirectory] no_sizing.tcl] [prediction_case prediction_values.csv]
} -match glob -result {1 {prediction: FAIL (*no_sizing.tcl: cannot open sizing file:*)}}

test prediction-4.4 {a missing values file exits 1} -body {
    prediction_run [prediction_case prediction_sizing.tcl] [file join [temporaryDirectory] no_values.csv]
} -match glob -result {1 {prediction: FAIL (*no_values.csv: cannot open values file:*)}}

test prediction-4.5 {no arguments exits 1} -body {
    prediction_run
} -result {1 {prediction: FAIL (two arguments expected)}}

# ----------------------------------------------------------------------------
# Figures left out of values.csv
# ----------------------------------------------------------------------------
# A row with a point that gave no value is missing from values.csv, so the
# figure comes from the bench's log of the point beside it.

proc prediction_spec {log} {
    set folder [makeDirectory prediction_spec]
    set channel [open [file join $folder values.csv] w]
    puts $channel "row,where,value,unit,netlist\nloop_bandwidth,tt k=0.12 vdd=3.3,500,kHz,layout"
    close $channel
    file mkdir [file join $folder start tt_k_0.12_vdd_3.3]
    set channel [open [file join $folder start tt_k_0.12_vdd_3.3 run.log] w]
    puts -nonewline $channel $log
    close $channel
    file join $folder values.csv
}

test prediction-5.1 {lock read from the start log of the point} -body {
    prediction_run [prediction_case prediction_sizing.tcl] \
        [prediction_spec "vds_on_pct = -1.4e+01\nlock_cycles = 2.5000000000e+01\n"]
} -cleanup {
    removeDirectory prediction_spec
} -result {0 {prediction: PASS}}

test prediction-5.2 {a start log without lock_cycles} -body {
    prediction_run [prediction_case prediction_sizing.tcl] \
        [prediction_spec "vds_on_pct = -1.4e+01\nlock: no lock within the window\n"]
} -cleanup {
    removeDirectory prediction_spec
} -match glob -result {1 {prediction: FAIL (*: no row lock at tt k=0.12 vdd=3.3; *run.log: 0 lines 'lock_cycles = number' where one is needed)}}

test prediction-5.3 {a start log with lock_cycles twice} -body {
    prediction_run [prediction_case prediction_sizing.tcl] \
        [prediction_spec "lock_cycles = 25\nlock_cycles = 26\n"]
} -cleanup {
    removeDirectory prediction_spec
} -match glob -result {1 {prediction: FAIL (*run.log: 2 lines 'lock_cycles = number' where one is needed)}}

test prediction-5.4 {a garbled lock count in the start log} -body {
    prediction_run [prediction_case prediction_sizing.tcl] [prediction_spec "lock_cycles = abc\n"]
} -cleanup {
    removeDirectory prediction_spec
} -match glob -result {1 {prediction: FAIL (*run.log: lock_cycles is not a number above zero (abc))}}

cleanupTests
