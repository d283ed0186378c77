# ============================================================================
# leaves.tcl   power leaf sizes read from their schematics
# ============================================================================

namespace eval swadt::leaves {}

# Each power leaf holds gate stripes of one model, width and length. Their
# schematic is the one place where these are written.
proc swadt::leaves::read {path} {
    if {![file readable $path]} {
        error "$path: leaf schematic not found"
    }
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel

    set stripes 0
    set number 0
    foreach line $lines {
        incr number
        if {![regexp -nocase {^\s*X\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_hv_[np]mos)\s+(.*)$} $line -> model rest]} {
            continue
        }
        if {![regexp -nocase {\mw=([0-9.]+)u\M} $rest -> width]
                || ![regexp -nocase {\ml=([0-9.]+)u\M} $rest -> length]} {
            error "$path:$number: device without w=...u and l=...u"
        }
        if {$stripes > 0 && ($model ne $found_model || $width != $found_width || $length != $found_length)} {
            error "$path:$number: stripes of one leaf differ"
        }
        lassign [list $model $width $length] found_model found_width found_length
        incr stripes
    }
    if {$stripes == 0} {
        error "$path: no sg13_hv device found"
    }
    dict create model $found_model width_um $found_width length_um $found_length stripes $stripes
}
