# ============================================================================
# preset.tcl   steady state of the driven tank at a clock edge
# ============================================================================

namespace eval swadt::preset {}

set swadt::preset::harmonics 1999

# ----------------------------------------------------------------------------
# Tank state at t = 0
# ----------------------------------------------------------------------------
# The bridge is taken as ideal switches of r_sw in series with the primary.
# Its voltage v(TX1) - v(TX2) ramps from +vdd to -vdd over [0, t_swing],
# stays there to half a period and ramps back, the trapezoid whose odd
# harmonics are j 4 vdd / (n pi) sinc(n omega t_swing / 2)
# exp(-j n omega t_swing / 2). The state is the sum of the harmonic phasors
# at t = 0, in the senses of the bench elements: i(L1) from TX1 to TX2,
# i(L2) from S1 to ground, v(C1) = v(P1) - v(P2), v(C2) = v(S1) - v(S2) and
# v(CA) = v(S3).

proc swadt::preset::state {tank k vdd r_sw t_swing} {
    variable harmonics
    foreach {name value} [list vdd $vdd r_sw $r_sw t_swing $t_swing k $k] {
        if {![string is double -strict $value]} {
            error "preset: $name is not a number ($value)"
        }
    }
    foreach name {omega l1 l2 r1 r2 c1 c2 ca rrect_nom k_nom} {
        if {![dict exists $tank $name] || ![string is double -strict [dict get $tank $name]]
                || [dict get $tank $name] <= 0} {
            error "preset: tank value $name is missing or not a positive number"
        }
    }
    if {$vdd <= 0 || $k <= 0 || $k >= 1 || $r_sw < 0 || $t_swing < 0} {
        error "preset: vdd $vdd, k $k, r_sw $r_sw or t_swing $t_swing out of range"
    }
    dict with tank {}
    if {$t_swing >= acos(-1) / $omega} {
        error "preset: t_swing [format %.3g $t_swing] s is not shorter than half a period"
    }

    set pi     [expr {acos(-1)}]
    set rrect  [expr {$rrect_nom * $k / $k_nom}]
    set mutual [expr {$k * sqrt($l1 * $l2)}]
    set sums   [dict create il1 0.0 il2 0.0 vc1 0.0 vc2 0.0 vca 0.0]
    set first  {}
    for {set n 1} {$n <= $harmonics} {incr n 2} {
        set w [expr {$n * $omega}]
        set x [expr {$w * $t_swing / 2.0}]
        set shape [expr {$x > 0 ? sin($x) / $x : 1.0}]
        set magnitude [expr {4 * $vdd / ($n * $pi) * $shape}]
        set drive [list [expr {$magnitude * sin($x)}] [expr {$magnitude * cos($x)}]]

        set load [swadt::link::cdiv [list $rrect 0.0] [list 1.0 [expr {$w * $ca * $rrect}]]]
        set z2 [swadt::link::cadd [list $r2 [expr {$w * $l2 - 1.0 / ($w * $c2)}]] $load]
        set reflected [swadt::link::cdiv [list [expr {pow($w * $mutual, 2)}] 0.0] $z2]
        set z1 [list [expr {$r1 + $r_sw}] [expr {$w * $l1 - 1.0 / ($w * $c1)}]]
        set i1 [swadt::link::cdiv $drive [swadt::link::cadd $z1 $reflected]]
        set i2 [swadt::link::cdiv [swadt::link::cmul [list 0.0 [expr {-$w * $mutual}]] $i1] $z2]
        set reverse [list [expr {-[lindex $i2 0]}] [expr {-[lindex $i2 1]}]]

        set parts [list \
            il1 $i1 \
            il2 $i2 \
            vc1 [swadt::link::cdiv $i1 [list 0.0 [expr {$w * $c1}]]] \
            vc2 [swadt::link::cdiv $reverse [list 0.0 [expr {$w * $c2}]]] \
            vca [swadt::link::cmul $reverse $load]]
        foreach {name phasor} $parts {
            dict set sums $name [expr {[dict get $sums $name] + [lindex $phasor 0]}]
        }
        if {$n == 1} {
            set first $i1
        }
    }
    dict set sums i1_pk [swadt::link::cabs $first]
    dict set sums i1_deg [expr {atan2([lindex $first 1], [lindex $first 0]) * 180 / $pi}]
    return $sums
}

# ----------------------------------------------------------------------------
# Selection of one value in the bench
# ----------------------------------------------------------------------------
# The bench sets ptemp from the corner's temperature and has vdd and k from
# the run. A point that swadt did not compute selects the value missing,
# which the bench turns into a missing figure.

proc swadt::preset::select {points field missing} {
    set tree [dict create]
    set number 0
    foreach point $points {
        incr number
        foreach name [list temp vdd k $field] {
            if {[catch {dict get $point $name} value] || ![string is double -strict $value]} {
                error "preset: point $number has no number for $name"
            }
        }
        dict set tree [dict get $point temp] [dict get $point vdd] [dict get $point k] \
            [dict get $point $field]
    }
    set expression $missing
    foreach temp [lreverse [dict keys $tree]] {
        set by_vdd $missing
        foreach vdd [lreverse [dict keys [dict get $tree $temp]]] {
            set by_k $missing
            foreach k [lreverse [dict keys [dict get $tree $temp $vdd]]] {
                set by_k [format "k == %s ? %.9g : %s" $k [dict get $tree $temp $vdd $k] \
                    [parenthesised $by_k]]
            }
            set by_vdd [format "vdd == %s ? %s : %s" $vdd [parenthesised $by_k] \
                [parenthesised $by_vdd]]
        }
        set expression [format "ptemp == %s ? %s : %s" $temp [parenthesised $by_vdd] \
            [parenthesised $expression]]
    }
    return "{$expression}"
}

proc swadt::preset::parenthesised {text} {
    if {[string is double -strict $text]} {
        return $text
    }
    return "($text)"
}
