# ============================================================================
# all.tcl   runs every tcltest suite of swadt
# ============================================================================
# The suites are sourced into this interpreter so that their counts add up.
# A suite that stops on an error never reaches its cleanupTests, so every
# such file is counted as one failure on top of the failed tests.

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
file mkdir [file join $root build test]

tcltest::configure -testdir $here -singleproc 1 \
    -tmpdir [file join $root build test] {*}$argv

# counts, taken before runAllTests clears them
set cleanups 0
proc tcltest::cleanupTestsHook {} {
    incr ::cleanups
    set ::passed $tcltest::numTests(Passed)
    set ::failed $tcltest::numTests(Failed)
    set ::files  $tcltest::numTestFiles
}

set faulty [tcltest::runAllTests]

set broken [expr {$files - ($cleanups - 1)}]
incr failed $broken
puts "$passed passed, $failed failed"
exit [expr {$faulty || $failed > 0}]
