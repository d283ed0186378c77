# ============================================================================
# link.tcl   coupled tank, load impedance and bridge drive
# ============================================================================

namespace eval swadt::link {}

# ----------------------------------------------------------------------------
# Complex numbers as {re im}
# ----------------------------------------------------------------------------

proc swadt::link::cadd {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc swadt::link::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc swadt::link::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $denominator}] \
         [expr {($ai * $br - $ar * $bi) / $denominator}]
}

proc swadt::link::cabs {a} {
    lassign $a re im
    expr {hypot($re, $im)}
}

# ----------------------------------------------------------------------------
# Tank elements from the spec and a primary reactance
# ----------------------------------------------------------------------------
# R_RECT,nom is set so that Re(Z_EQ) at k_nom takes the power at vdd_max from
# the bridge fundamental 4 VDD / pi, with C_A fixed at |Z_CA| = ca_ratio
# R_RECT,nom. Re(Z_EQ) falls monotonically with R_RECT,nom, from
# r1 + (omega M)^2 / r2 at zero, so one bisection finds it.

proc swadt::link::tank {spec x_d} {
    set pi    [expr {acos(-1)}]
    set omega [expr {2 * $pi * [dict get $spec frequency]}]
    set l1    [dict get $spec l1]
    set l2    [dict get $spec l2]
    set k_nom [dict get $spec k_nom]
    set ratio [dict get $spec ca_ratio]

    if {$x_d < 0 || $x_d >= $omega * $l1} {
        error "primary reactance $x_d ohm outside 0..omega l1 ([expr {$omega * $l1}] ohm)"
    }
    set tank [dict create \
        omega      $omega \
        l1         $l1 \
        l2         $l2 \
        r1         [expr {$omega * $l1 / [dict get $spec q1]}] \
        r2         [expr {$omega * $l2 / [dict get $spec q2]}] \
        c1         [expr {1.0 / ($omega * ($omega * $l1 - $x_d))}] \
        c2         [expr {1.0 / ($omega * $omega * $l2)}] \
        k_nom      $k_nom \
        rrect_nom  0.0 \
        zca        0.0]

    # target Re(Z_EQ) and its reachable range
    set drive  [expr {4 * [dict get $spec vdd_max] / $pi}]
    set target [expr {$drive * $drive / (2.0 * [dict get $spec power])}]
    set low    [dict get $tank r1]
    set high   [lindex [zeq $tank $k_nom] 0]
    if {$target <= $low || $target >= $high} {
        error "power [dict get $spec power] W at k_nom needs Re(Z_EQ) = [format %.4g $target] ohm,\
            outside the reachable [format %.4g $low]..[format %.4g $high] ohm"
    }

    # bracket and bisect R_RECT,nom
    set lower 0.0
    set upper 1.0
    set steps 0
    while {[real_part $tank $upper $ratio $k_nom] > $target} {
        set lower $upper
        set upper [expr {2 * $upper}]
        if {[incr steps] > 100} {
            error "no R_RECT,nom found for Re(Z_EQ) = $target ohm"
        }
    }
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {0.5 * ($lower + $upper)}]
        if {[real_part $tank $middle $ratio $k_nom] > $target} {
            set lower $middle
        } else {
            set upper $middle
        }
    }
    set rrect [expr {0.5 * ($lower + $upper)}]
    dict set tank rrect_nom $rrect
    dict set tank zca       [expr {$ratio * $rrect}]
    dict set tank ca        [expr {1.0 / ($omega * $ratio * $rrect)}]
    return $tank
}

proc swadt::link::real_part {tank rrect ratio k} {
    dict set tank rrect_nom $rrect
    dict set tank zca       [expr {$ratio * $rrect}]
    lindex [zeq $tank $k] 0
}

# ----------------------------------------------------------------------------
# Impedances at one coupling
# ----------------------------------------------------------------------------
# The coil reactances are taken from the elements, so X_D follows C1 and the
# secondary cancels only as far as C2 resonates with L2.

proc swadt::link::impedances {tank k} {
    dict with tank {}
    set rrect   [expr {$rrect_nom * $k / $k_nom}]
    if {$zca > 0} {
        set load [cdiv [list 0.0 [expr {-$rrect * $zca}]] [list $rrect [expr {-$zca}]]]
    } else {
        set load [list $rrect 0.0]
    }
    set primary [list $r1 [expr {$omega * $l1 - 1.0 / ($omega * $c1)}]]
    set z2      [cadd [list $r2 [expr {$omega * $l2 - 1.0 / ($omega * $c2)}]] $load]
    set mutual  [expr {$omega * $k * sqrt($l1 * $l2)}]
    set zeq     [cadd $primary [cdiv [list [expr {$mutual * $mutual}] 0.0] $z2]]
    dict create rrect $rrect load $load z2 $z2 mutual $mutual zeq $zeq
}

proc swadt::link::zeq {tank k} {
    dict get [impedances $tank $k] zeq
}

# ----------------------------------------------------------------------------
# Transition charge from the tank
# ----------------------------------------------------------------------------
# Q_max = 2 I_pk sin^2(phi) / omega. A capacitive Z_EQ (phi <= 0) gives no
# zero-voltage transition at all, so it returns 0 and not the same sin^2.

proc swadt::link::qmax {omega zeq vdd} {
    lassign $zeq re im
    if {$im <= 0} {
        return 0.0
    }
    set drive     [expr {4 * $vdd / acos(-1)}]
    set magnitude [expr {hypot($re, $im)}]
    expr {2 * $drive * $im * $im / ($magnitude * $magnitude * $magnitude * $omega)}
}

# ----------------------------------------------------------------------------
# Bridge operating point at one coupling and supply
# ----------------------------------------------------------------------------
# The bridge is the fundamental 4 VDD / pi across the primary. The secondary
# current follows from its loop, Z2 I2 = -j omega M I1, and the output power
# is the power of the load voltage into R_RECT.

proc swadt::link::point {tank k vdd} {
    set parts   [impedances $tank $k]
    set zeq     [dict get $parts zeq]
    set drive   [expr {4 * $vdd / acos(-1)}]
    set primary [cdiv [list $drive 0.0] $zeq]
    set coupled [list 0.0 [expr {-[dict get $parts mutual]}]]
    set second  [cdiv [cmul $coupled $primary] [dict get $parts z2]]
    set voltage [cabs [cmul $second [dict get $parts load]]]

    lassign $zeq re im
    set current [cabs $primary]
    dict create \
        rrect    [dict get $parts rrect] \
        zeq_re   $re \
        zeq_im   $im \
        phi_deg  [expr {atan2($im, $re) * 180 / acos(-1)}] \
        i_pk     $current \
        i_rms    [expr {$current / sqrt(2)}] \
        i2_pk    [cabs $second] \
        p_in     [expr {0.5 * $drive * [lindex $primary 0]}] \
        p_out    [expr {$voltage * $voltage / (2 * [dict get $parts rrect])}] \
        q_max    [qmax [dict get $tank omega] $zeq $vdd]
}
