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
# Tank elements from the spec, a primary reactance and a load
# ----------------------------------------------------------------------------
# C1 leaves the primary inductive by x_d at the frequency, C2 resonates with
# L2, and C_A is fixed at |Z_CA| = ca_ratio R_RECT,nom.

proc swadt::link::tank {spec x_d rrect_nom} {
    set pi    [expr {acos(-1)}]
    set omega [expr {2 * $pi * [dict get $spec frequency]}]
    set l1    [dict get $spec l1]
    set l2    [dict get $spec l2]
    set ratio [dict get $spec ca_ratio]

    if {$x_d < 0 || $x_d >= $omega * $l1} {
        error "primary reactance $x_d ohm outside 0..omega l1 ([expr {$omega * $l1}] ohm)"
    }
    if {$rrect_nom <= 0} {
        error "R_RECT,nom $rrect_nom ohm is not positive"
    }
    dict create \
        omega      $omega \
        l1         $l1 \
        l2         $l2 \
        r1         [expr {$omega * $l1 / [dict get $spec q1]}] \
        r2         [expr {$omega * $l2 / [dict get $spec q2]}] \
        c1         [expr {1.0 / ($omega * ($omega * $l1 - $x_d))}] \
        c2         [expr {1.0 / ($omega * $omega * $l2)}] \
        k_nom      [dict get $spec k_nom] \
        x_d        $x_d \
        rrect_nom  $rrect_nom \
        zca        [expr {$ratio * $rrect_nom}] \
        ca         [expr {1.0 / ($omega * $ratio * $rrect_nom)}]
}

# ----------------------------------------------------------------------------
# R_RECT,nom for the target power
# ----------------------------------------------------------------------------
# The power into R_RECT at k_nom and vdd_max, with r_sw in series with the
# primary, rises with R_RECT,nom from zero up to a peak, so a doubling
# bracket from below and a bisection find the lower solution.

proc swadt::link::load_for_power {spec x_d r_sw} {
    set k      [dict get $spec k_nom]
    set vdd    [dict get $spec vdd_max]
    set target [dict get $spec power]

    set lower 0.0
    set upper 1.0
    set steps 0
    while {[load_power $spec $x_d $upper $k $vdd $r_sw] < $target} {
        set lower $upper
        set upper [expr {2 * $upper}]
        if {[incr steps] > 40 || [load_power $spec $x_d $upper $k $vdd $r_sw]
                < [load_power $spec $x_d $lower $k $vdd $r_sw]} {
            error "power [dict get $spec power] W into R_RECT at k_nom and [format %g $vdd] V\
                is out of reach of these coils (power, l1, l2, q1, q2, k_nom)"
        }
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5 * ($lower + $upper)}]
        if {$middle > 0 && [load_power $spec $x_d $middle $k $vdd $r_sw] < $target} {
            set lower $middle
        } else {
            set upper $middle
        }
    }
    expr {0.5 * ($lower + $upper)}
}

proc swadt::link::load_power {spec x_d rrect_nom k vdd r_sw} {
    if {$rrect_nom <= 0} {
        return 0.0
    }
    dict get [point [tank $spec $x_d $rrect_nom] $k $vdd $r_sw] p_out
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
# The bridge is the fundamental 4 VDD / pi behind r_sw, one PMOS and one NMOS
# on-resistance, in series with the primary. The current and its phase, and
# so Q_max, are those of Z_EQ + r_sw. The secondary current follows from its
# loop, Z2 I2 = -j omega M I1, and the output power is the power of the load
# voltage into R_RECT. p_bridge leaves the switches, p_supply enters them.

proc swadt::link::point {tank k vdd {r_sw 0.0}} {
    set parts   [impedances $tank $k]
    set zeq     [dict get $parts zeq]
    set total   [cadd $zeq [list $r_sw 0.0]]
    set drive   [expr {4 * $vdd / acos(-1)}]
    set primary [cdiv [list $drive 0.0] $total]
    set coupled [list 0.0 [expr {-[dict get $parts mutual]}]]
    set second  [cdiv [cmul $coupled $primary] [dict get $parts z2]]
    set voltage [cabs [cmul $second [dict get $parts load]]]

    lassign $zeq re im
    set current [cabs $primary]
    dict create \
        rrect    [dict get $parts rrect] \
        r_sw     $r_sw \
        zeq_re   $re \
        zeq_im   $im \
        phi_deg  [expr {atan2($im, $re + $r_sw) * 180 / acos(-1)}] \
        i_pk     $current \
        i_rms    [expr {$current / sqrt(2)}] \
        i2_pk    [cabs $second] \
        p_supply [expr {0.5 * $drive * [lindex $primary 0]}] \
        p_bridge [expr {0.5 * $current * $current * $re}] \
        p_out    [expr {$voltage * $voltage / (2 * [dict get $parts rrect])}] \
        q_max    [qmax [dict get $tank omega] $total $vdd]
}
