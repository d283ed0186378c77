# ============================================================================
# common.tcl   file, number and sizing reading of the own checks
# ============================================================================

namespace eval swadt::check {
    namespace export is_number text sizing
}

set swadt::check::number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

proc swadt::check::is_number {text} {
    variable number_pattern
    regexp $number_pattern $text
}

proc swadt::check::text {path what} {
    if {[catch {open $path r} channel]} {
        error "$path: cannot open $what: $channel"
    }
    set text [::read $channel]
    close $channel
    return $text
}

# The sizing file is evaluated in a safe interpreter, so it can neither
# reach the file system nor leave variables in this one.
proc swadt::check::sizing {path} {
    set text  [text $path "sizing file"]
    set child [interp create -safe]
    set status [catch {
        $child eval $text
        $child eval {set sizing}
    } sizing]
    interp delete $child
    if {$status} {
        error "$path: sizing file does not set sizing: $sizing"
    }
    if {[catch {dict size $sizing}]} {
        error "$path: sizing is not a dict"
    }
    return $sizing
}
