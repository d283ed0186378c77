# ============================================================================
# sizing.tcl   power switch widths, fingers and primary reactance
# ============================================================================

namespace eval swadt::sizing {}

# X_D is sized to the charge margin with this share to spare, so that the
# bench values written to nine digits and the tank check's own .ac, which
# ngspice prints to six, still read the margin at the least point.
set swadt::sizing::spare 1e-3

# ----------------------------------------------------------------------------
# Finger split of one switch
# ----------------------------------------------------------------------------

proc swadt::sizing::fingers {width_um leaf fingers_max finger_max_um name} {
    set finger [dict get $leaf width_um]
    set stripes [dict get $leaf stripes]
    if {$finger > $finger_max_um + 1e-6} {
        error "$name: the leaf's $finger um stripes are wider than finger_width_max ($finger_max_um um)\
            (key that changes this: finger_width_max)"
    }
    set count [expr {$stripes * int(ceil($width_um / $finger / $stripes - 1e-9))}]
    if {$count > $fingers_max} {
        error "$name: [format %.0f $width_um] um needs $count fingers of $finger um,\
            more than fingers_max = $fingers_max (keys that change this: fingers_max, power, vdd_max)"
    }
    list $count $finger
}

# ----------------------------------------------------------------------------
# NMOS width from conduction and gate drive loss
# ----------------------------------------------------------------------------
# W = sqrt(R_unit I_rms^2 / (2 C_unit VDD^2 f)) at the nominal point with tt
# data at vdd_max.

proc swadt::sizing::nmos_width {spec table tank r_sw} {
    set vdd     [dict get $spec vdd_max]
    set point   [swadt::link::point $tank [dict get $spec k_nom] $vdd $r_sw]
    set current [dict get $point i_rms]
    set ron     [swadt::chartable::value $table tt $vdd nmos ron_ohm_um]
    set cg      [swadt::chartable::value $table tt $vdd nmos cg_f_um]
    expr {sqrt($ron * $current * $current / (2 * $cg * $vdd * $vdd * [dict get $spec frequency]))}
}

# ----------------------------------------------------------------------------
# One PMOS and one NMOS on-resistance in series
# ----------------------------------------------------------------------------

proc swadt::sizing::switch_resistance {table corner vdd pmos_um nmos_um} {
    expr {[swadt::chartable::value $table $corner $vdd pmos ron_ohm_um] / $pmos_um
          + [swadt::chartable::value $table $corner $vdd nmos ron_ohm_um] / $nmos_um}
}

# ----------------------------------------------------------------------------
# Couplings of the charge rule
# ----------------------------------------------------------------------------

proc swadt::sizing::couplings {spec} {
    set low  [dict get $spec k_min]
    set high [dict get $spec k_max]
    set values {}
    for {set index 0} {$index <= 25} {incr index} {
        lappend values [expr {double(round(($low + ($high - $low) * $index / 25.0) * 1e6)) / 1e6}]
    }
    return $values
}

# ----------------------------------------------------------------------------
# Charge that the tank gives and the bridge needs
# ----------------------------------------------------------------------------
# A transition centred on the edge of the bridge voltage's fundamental lasts
# at most 2 phi / omega, until the tank current reverses, and draws at most
# Q_max = 2 I_pk sin^2(phi) / omega, so its mean current is I_tr = I_pk
# sin^2(phi) / phi. The bridge needs Q_need = (W_p + W_n) q, with q from the
# large-signal table at the PMOS share and the current I_tr per um of switch
# width. Most of q is the time that the 400 um stripes' gate resistance holds
# the turning-off switches on, so q grows with the current.

proc swadt::sizing::transition_current {total vdd} {
    lassign $total re im
    if {$im <= 0} {
        return 0.0
    }
    set phi [expr {atan2($im, $re)}]
    set current [expr {4 * $vdd / acos(-1) / hypot($re, $im)}]
    expr {$current * sin($phi) * sin($phi) / $phi}
}

proc swadt::sizing::charge_need {charge corner vdd pmos_um nmos_um current} {
    set width [expr {double($pmos_um + $nmos_um)}]
    set q [swadt::chartable::charge $charge $corner $vdd [expr {$pmos_um / $width}] \
        [expr {$current / $width * 1e6}]]
    expr {$q * 1e-15 * $width}
}

# Q_max / Q_need with the total impedance Z_EQ + r_sw + j X_D. A current
# below the table's least density gives too little charge to switch at all,
# so it reads as a ratio of 0. With bound set, a current above the greatest
# density reads as met, which only brackets the search for X_D: the sizing
# takes the ratio again without bound at the X_D found, where such a point
# is refused.
proc swadt::sizing::ratio {omega total vdd charge corner pmos_um nmos_um {bound 0}} {
    set current [transition_current $total $vdd]
    set width   [expr {double($pmos_um + $nmos_um)}]
    set density [expr {$current / $width * 1e6}]
    if {$density < [lindex [dict get $charge densities] 0]} {
        return 0.0
    }
    if {$bound && $density > [lindex [dict get $charge densities] end]} {
        return 1e300
    }
    set need [charge_need $charge $corner $vdd $pmos_um $nmos_um $current]
    expr {[swadt::link::qmax $omega $total $vdd] / $need}
}

# The entry {k ratio corner vdd} of the least ratio, the first of equals.
proc swadt::sizing::least {entries} {
    set lowest {}
    foreach entry $entries {
        if {$lowest eq "" || [lindex $entry 1] < [lindex $lowest 1]} {
            set lowest $entry
        }
    }
    return $lowest
}

# ----------------------------------------------------------------------------
# Least primary reactance at one point
# ----------------------------------------------------------------------------
# The impedance is Z_EQ(0) + r_sw, and X_D adds to its imaginary part.
# Q_max rises with X_D only up to Im = sqrt(2) Re (phi = 54.7 deg) and falls
# beyond, so the bisection stays below that top. Returns -1 when even the top
# gives too little.

proc swadt::sizing::least_reactance {omega total vdd margin charge corner pmos_um nmos_um} {
    lassign $total re im
    set check [list ratio $omega]
    set rest  [list $vdd $charge $corner $pmos_um $nmos_um 1]
    if {[{*}$check $total {*}$rest] >= $margin} {
        return 0.0
    }
    set upper [expr {sqrt(2) * $re - $im}]
    if {$upper <= 0 || [{*}$check [list $re [expr {$im + $upper}]] {*}$rest] < $margin} {
        return -1
    }
    set lower 0.0
    for {set step 0} {$step < 36} {incr step} {
        set middle [expr {0.5 * ($lower + $upper)}]
        if {[{*}$check [list $re [expr {$im + $middle}]] {*}$rest] >= $margin} {
            set upper $middle
        } else {
            set lower $middle
        }
    }
    return $upper
}

# ----------------------------------------------------------------------------
# Loss figure of one PMOS width
# ----------------------------------------------------------------------------
# The loss is taken at the worst point (k_min, vdd_min, ss_hot). It is the
# PMOS conduction loss 1/2 I_pk^2 R_p plus the conduction loss of the
# quadrature current I_pk sin(phi) in r1 and both switches, with the current
# and phase of Z_EQ and both switches in series. The quadrature part is what
# a unity power factor load would not carry for the same power, so it is the
# cost of X_D. Comparing bridge loss at X_D and at X_D = 0 at a fixed supply
# would not do, because the current then falls as X_D rises.

proc swadt::sizing::loss {spec table tank zeq pmos_um nmos_um x_d} {
    set vdd      [dict get $spec vdd_min]
    set pmos     [expr {[swadt::chartable::value $table ss_hot $vdd pmos ron_ohm_um] / $pmos_um}]
    set nmos     [expr {[swadt::chartable::value $table ss_hot $vdd nmos ron_ohm_um] / $nmos_um}]
    lassign $zeq re im
    set re       [expr {$re + $pmos + $nmos}]
    set im       [expr {$im + $x_d}]
    set current  [expr {4 * $vdd / acos(-1) / hypot($re, $im)}]
    set quadrant [expr {$im * $im / ($re * $re + $im * $im)}]
    set series   [expr {[dict get $tank r1] + $pmos + $nmos}]
    expr {0.5 * $current * $current * ($pmos + $quadrant * $series)}
}

# ----------------------------------------------------------------------------
# X_D and loss of one PMOS candidate
# ----------------------------------------------------------------------------
# X_D is the largest of the least reactances over the couplings, corners and
# supplies, each with its own switch resistance in series. Returns an empty
# dict when some point cannot be met, or when the PMOS share of the switch
# width lies outside the charge table.

proc swadt::sizing::candidate {spec table charge base nmos_um count finger} {
    variable spare
    set omega  [dict get $base omega]
    set margin [expr {[dict get $spec charge_margin] * (1 + $spare)}]
    set width  [expr {$count * $finger}]
    if {[swadt::chartable::bracket [dict get $charge shares] [expr {$width / double($width + $nmos_um)}]] eq ""} {
        return {}
    }
    set x_d    0.0
    set bound  {}
    foreach k [couplings $spec] {
        set zeq [swadt::link::zeq $base $k]
        foreach corner $::swadt::chartable::corners {
            foreach vdd [list [dict get $spec vdd_min] [dict get $spec vdd_max]] {
                set r_sw  [switch_resistance $table $corner $vdd $width $nmos_um]
                set total [swadt::link::cadd $zeq [list $r_sw 0.0]]
                set x [least_reactance $omega $total $vdd $margin $charge $corner $width $nmos_um]
                if {$x < 0} {
                    return {}
                }
                if {$bound eq "" || $x > $x_d} {
                    set x_d   $x
                    set bound [list $k $corner $vdd]
                }
            }
        }
    }
    set zeq [swadt::link::zeq $base [dict get $spec k_min]]
    dict create pmos_fingers $count pmos_finger_um $finger pmos_um $width x_d $x_d bound $bound \
        loss_w [loss $spec $table $base $zeq $width $nmos_um $x_d]
}

# ----------------------------------------------------------------------------
# PMOS width and X_D for one NMOS width
# ----------------------------------------------------------------------------
# Candidates are whole leaves of the PMOS leaf's stripes, up to the finger
# budget. The one with the least loss is kept.

proc swadt::sizing::pmos_search {spec table charge base nmos_um leaf} {
    set most    [dict get $spec fingers_max]
    set finger  [dict get $leaf width_um]
    set stripes [dict get $leaf stripes]
    set best    {}
    if {$finger > [finger_limit $spec] + 1e-6} {
        error "PMOS: the leaf's $finger um stripes are wider than finger_width_max ([finger_limit $spec] um)\
            (key that changes this: finger_width_max)"
    }
    for {set count $stripes} {$count <= $most} {incr count $stripes} {
        set trial [candidate $spec $table $charge $base $nmos_um $count $finger]
        if {$trial ne "" && ($best eq "" || [dict get $trial loss_w] < [dict get $best loss_w])} {
            set best $trial
        }
    }
    if {$best eq ""} {
        error "PMOS: no width up to $most fingers of $finger um reaches Q_max >=\
            [dict get $spec charge_margin] Q_need at every coupling, corner and supply\
            within the characterised PMOS shares of [dict get $charge path]\
            (fingers_max, charge_margin, k_min, k_max, l1, q1)"
    }
    return $best
}

proc swadt::sizing::finger_limit {spec} {
    expr {[dict get $spec finger_width_max] * 1e6}
}

# ----------------------------------------------------------------------------
# Deadtime window at one point
# ----------------------------------------------------------------------------
# The transition starts when one NMOS turns off. At the mean current I_tr the
# drains swing in t_tr = Q_need / I_tr, gate delays included. The transition
# is centred on the edge of the bridge voltage's fundamental, and the tank
# current reverses phi / omega after that centre, so the opposite NMOS must
# turn on between t_tr and t_tr / 2 + phi / omega after the start. The bench
# deadtime is the middle of that window. Returns {deadtime swing late}.

proc swadt::sizing::window {omega total vdd charge corner pmos_um nmos_um} {
    lassign $total re im
    set current [transition_current $total $vdd]
    set need    [charge_need $charge $corner $vdd $pmos_um $nmos_um $current]
    set swing   [expr {$need / $current}]
    set late    [expr {$swing / 2 + atan2($im, $re) / $omega}]
    list [expr {($swing + $late) / 2}] $swing $late
}

proc swadt::sizing::point_window {spec table charge tank corner k vdd pmos_um nmos_um} {
    set r_sw  [switch_resistance $table $corner $vdd $pmos_um $nmos_um]
    set total [swadt::link::cadd [swadt::link::zeq $tank $k] [list $r_sw 0.0]]
    window [dict get $tank omega] $total $vdd $charge $corner $pmos_um $nmos_um
}

proc swadt::sizing::deadtime {spec table charge tank pmos_um nmos_um} {
    set vdd [dict get $spec vdd_max]
    lassign [point_window $spec $table $charge $tank tt [dict get $spec k_nom] $vdd \
        $pmos_um $nmos_um] middle swing late
    if {$late <= $swing} {
        error "no deadtime window at k_nom: the drain swings in [format %.2f [expr {$swing * 1e9}]] ns\
            but the current reverses after [format %.2f [expr {$late * 1e9}]] ns"
    }
    list $middle $swing $late
}

# ----------------------------------------------------------------------------
# Bench presets
# ----------------------------------------------------------------------------
# One preset for each corner, supply and coupling of the charge rule, so that
# a bench may run at any of them: the deadtime of the open-loop bench and the
# tank state at the clock edge, with the corner's switch resistance and the
# drain swing time as the bridge voltage's ramp.

proc swadt::sizing::presets {spec table charge tank pmos_um nmos_um couplings} {
    set presets {}
    foreach corner $::swadt::chartable::corners {
        foreach vdd [list [dict get $spec vdd_min] [dict get $spec vdd_max]] {
            set r_sw [switch_resistance $table $corner $vdd $pmos_um $nmos_um]
            foreach k $couplings {
                lassign [point_window $spec $table $charge $tank $corner $k $vdd $pmos_um $nmos_um] \
                    deadtime swing late
                set state [swadt::preset::state $tank $k $vdd $r_sw $swing]
                lappend presets [dict merge \
                    [dict create corner $corner temp [swadt::chartable::temperature $corner] \
                         vdd $vdd k $k r_sw $r_sw tdead $deadtime t_swing $swing t_late $late] $state]
            }
        }
    }
    return $presets
}

# ----------------------------------------------------------------------------
# Whole sizing
# ----------------------------------------------------------------------------
# The NMOS width sets part of the charge and so X_D, X_D and the switch
# resistance set R_RECT,nom through the power solve, and R_RECT,nom sets the
# NMOS current and Z_EQ. The whole is repeated until the drawn widths settle
# and X_D and R_RECT,nom stop moving.

proc swadt::sizing::run {spec table charge leaves} {
    set widest [finger_limit $spec]
    set most   [dict get $spec fingers_max]
    set top    [dict get $spec vdd_max]
    foreach device {nmos pmos} {
        set drawn [dict get $leaves $device length_um]
        set characterised [swadt::chartable::value $table tt $top $device l_um]
        if {abs($drawn - $characterised) > 1e-6} {
            error "[string toupper $device]: the leaf is drawn at L = $drawn um but characterised at $characterised um"
        }
    }
    set nleaf [dict get $leaves nmos]

    set x_d     0.0
    set r_sw    0.0
    set rrect   [swadt::link::load_for_power $spec $x_d $r_sw]
    set nmos_um 0
    set pmos_um 0
    set settled 0
    for {set pass 0} {$pass < 50} {incr pass} {
        set tank     [swadt::link::tank $spec $x_d $rrect]
        set optimum  [nmos_width $spec $table $tank $r_sw]
        lassign [fingers $optimum $nleaf $most $widest NMOS] n_count n_finger
        set nmos_new [expr {$n_count * $n_finger}]
        set base     [swadt::link::tank $spec 0.0 $rrect]
        set pmos     [pmos_search $spec $table $charge $base $nmos_new [dict get $leaves pmos]]
        set pmos_new [dict get $pmos pmos_um]
        set x_new    [dict get $pmos x_d]
        set r_sw     [switch_resistance $table tt $top $pmos_new $nmos_new]
        set r_new    [swadt::link::load_for_power $spec $x_new $r_sw]
        if {$nmos_new == $nmos_um && $pmos_new == $pmos_um
                && abs($x_new - $x_d) <= 1e-6 * max(1.0, $x_d)
                && abs($r_new - $rrect) <= 1e-6 * $rrect} {
            set settled 1
            break
        }
        lassign [list $nmos_new $pmos_new $x_new $r_new] nmos_um pmos_um x_d rrect
    }
    if {!$settled} {
        error "widths, X_D and R_RECT,nom did not settle in 50 passes"
    }
    set tank  [swadt::link::tank $spec $x_d $rrect]
    set omega [dict get $tank omega]

    # least ratio over the couplings, corners and supplies
    set margin [dict get $spec charge_margin]
    set curve  {}
    foreach k [couplings $spec] {
        set entries {}
        foreach corner $::swadt::chartable::corners {
            foreach vdd [list [dict get $spec vdd_min] [dict get $spec vdd_max]] {
                set r_sw  [switch_resistance $table $corner $vdd $pmos_um $nmos_um]
                set total [swadt::link::cadd [swadt::link::zeq $tank $k] [list $r_sw 0.0]]
                lappend entries [list $k [ratio $omega $total $vdd $charge $corner $pmos_um $nmos_um] \
                    $corner $vdd]
            }
        }
        lappend curve [least $entries]
    }
    set least [least $curve]
    if {[lindex $least 1] < $margin * (1 - 1e-6)} {
        error [format "Q_max / Q_need is %.3f at k = %s, %s, %s V, below charge_margin = %s" \
            [lindex $least 1] [lindex $least 0] [lindex $least 2] [lindex $least 3] $margin]
    }
    set k_least [lindex $least 0]

    # operating points
    set bench [lsort -real -unique [list [dict get $spec k_min] $k_least [dict get $spec k_nom] \
        [dict get $spec k_max]]]
    set points {}
    foreach k $bench {
        foreach vdd [list [dict get $spec vdd_min] [dict get $spec vdd_max]] {
            foreach corner $::swadt::chartable::corners {
                set r_sw  [switch_resistance $table $corner $vdd $pmos_um $nmos_um]
                set drive [swadt::link::point $tank $k $vdd $r_sw]
                set total [swadt::link::cadd [swadt::link::zeq $tank $k] [list $r_sw 0.0]]
                set current [transition_current $total $vdd]
                set need  [charge_need $charge $corner $vdd $pmos_um $nmos_um $current]
                lappend points [dict create k $k vdd $vdd corner $corner \
                    r_sw     $r_sw \
                    zeq_re   [dict get $drive zeq_re] \
                    zeq_im   [dict get $drive zeq_im] \
                    phi_deg  [dict get $drive phi_deg] \
                    i_pk     [dict get $drive i_pk] \
                    i_tr     $current \
                    p_out    [dict get $drive p_out] \
                    p_bridge [dict get $drive p_bridge] \
                    p_supply [dict get $drive p_supply] \
                    q_max    [dict get $drive q_max] \
                    q_need   $need \
                    ratio    [expr {[dict get $drive q_max] / $need}]]
            }
        }
    }

    lassign [deadtime $spec $table $charge $tank $pmos_um $nmos_um] tdead early late
    set k_max   [dict get $spec k_max]
    set k_nom   [dict get $spec k_nom]
    dict create \
        spec            $spec \
        nmos_fingers    $n_count \
        nmos_finger_um  $n_finger \
        nmos_l_um       [swadt::chartable::value $table tt $top nmos l_um] \
        pmos_fingers    [dict get $pmos pmos_fingers] \
        pmos_finger_um  [dict get $pmos pmos_finger_um] \
        pmos_l_um       [swadt::chartable::value $table tt $top pmos l_um] \
        nmos_um         $nmos_um \
        nmos_optimum_um $optimum \
        pmos_um         $pmos_um \
        nmos_ron_ohm    [expr {[swadt::chartable::value $table tt $top nmos ron_ohm_um] / $nmos_um}] \
        pmos_ron_ohm    [expr {[swadt::chartable::value $table tt $top pmos ron_ohm_um] / $pmos_um}] \
        loss_w          [dict get $pmos loss_w] \
        x_d             $x_d \
        x_d_k           [lindex [dict get $pmos bound] 0] \
        x_d_corner      [lindex [dict get $pmos bound] 1] \
        x_d_vdd         [lindex [dict get $pmos bound] 2] \
        least_k         $k_least \
        least_ratio     [lindex $least 1] \
        least_corner    [lindex $least 2] \
        least_vdd       [lindex $least 3] \
        ratio_curve     $curve \
        bench_k         $bench \
        tdead           $tdead \
        tdead_window    [list $early $late] \
        c1              [dict get $tank c1] \
        c2              [dict get $tank c2] \
        ca              [dict get $tank ca] \
        l1              [dict get $tank l1] \
        l2              [dict get $tank l2] \
        r1              [dict get $tank r1] \
        r2              [dict get $tank r2] \
        rrect_nom       [dict get $tank rrect_nom] \
        zca             [dict get $tank zca] \
        zca_ratio_nom   [expr {[dict get $tank zca] / [dict get $tank rrect_nom]}] \
        zca_ratio_kmax  [expr {[dict get $tank zca] / ([dict get $tank rrect_nom] * $k_max / $k_nom)}] \
        points          $points \
        presets         [presets $spec $table $charge $tank $pmos_um $nmos_um [couplings $spec]]
}
