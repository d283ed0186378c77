# ============================================================================
# sizing.tcl   power switch widths, fingers and primary reactance
# ============================================================================

namespace eval swadt::sizing {}

# ----------------------------------------------------------------------------
# Finger split of one switch
# ----------------------------------------------------------------------------

proc swadt::sizing::fingers {width_um leaf fingers_max finger_max_um name} {
    set finger [dict get $leaf width_um]
    set stripes [dict get $leaf stripes]
    if {$finger > $finger_max_um + 1e-6} {
        error "$name: the leaf's $finger um stripes are wider than finger_width_max ($finger_max_um um)"
    }
    set count [expr {$stripes * int(ceil($width_um / $finger / $stripes - 1e-9))}]
    if {$count > $fingers_max} {
        error "$name: [format %.0f $width_um] um needs $count fingers of $finger um,\
            more than fingers_max = $fingers_max"
    }
    list $count $finger
}

# ----------------------------------------------------------------------------
# NMOS width from conduction and gate drive loss
# ----------------------------------------------------------------------------
# W = sqrt(R_unit I_rms^2 / (2 C_unit VDD^2 f)) at the nominal point with tt
# data at vdd_max.

proc swadt::sizing::nmos_width {spec table tank} {
    set vdd     [dict get $spec vdd_max]
    set point   [swadt::link::point $tank [dict get $spec k_nom] $vdd]
    set current [dict get $point i_rms]
    set ron     [swadt::chartable::value $table tt $vdd nmos ron_ohm_um]
    set cg      [swadt::chartable::value $table tt $vdd nmos cg_f_um]
    expr {sqrt($ron * $current * $current / (2 * $cg * $vdd * $vdd * [dict get $spec frequency]))}
}

# ----------------------------------------------------------------------------
# Charge needed by one transition
# ----------------------------------------------------------------------------
# Q_need = (2 VDD - |Vtp|) C_P, C_P = (cd_p + cg_p) W_p + cd_n W_n.

proc swadt::sizing::charge_need {table corner vdd pmos_um nmos_um} {
    set value [list swadt::chartable::value $table $corner $vdd]
    set node  [expr {([{*}$value pmos cd_f_um] + [{*}$value pmos cg_f_um]) * $pmos_um
                     + [{*}$value nmos cd_f_um] * $nmos_um}]
    expr {(2 * $vdd - [{*}$value pmos vth_v]) * $node}
}

# ----------------------------------------------------------------------------
# Least primary reactance for one charge need
# ----------------------------------------------------------------------------
# Z_EQ(X_D) = Z_EQ(0) + j X_D. Q_max rises with X_D only up to Im = sqrt(2) Re
# (phi = 54.7 deg) and falls beyond, so the bisection stays below that top.
# Returns -1 when even the top gives too little charge.

proc swadt::sizing::least_reactance {omega zeq vdd need} {
    lassign $zeq re im
    if {[swadt::link::qmax $omega $zeq $vdd] >= $need} {
        return 0.0
    }
    set upper [expr {sqrt(2) * $re - $im}]
    if {$upper <= 0 || [swadt::link::qmax $omega [list $re [expr {$im + $upper}]] $vdd] < $need} {
        return -1
    }
    set lower 0.0
    for {set step 0} {$step < 48} {incr step} {
        set middle [expr {0.5 * ($lower + $upper)}]
        if {[swadt::link::qmax $omega [list $re [expr {$im + $middle}]] $vdd] >= $need} {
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
# quadrature current I_pk sin(phi) in r1 and both switches. The quadrature
# part is what a unity power factor load would not carry for the same power,
# so it is the cost of X_D. Comparing bridge loss at X_D and at X_D = 0 at a
# fixed supply would not do, because the current then falls as X_D rises.

proc swadt::sizing::loss {spec table tank zeq pmos_um nmos_um x_d} {
    set vdd      [dict get $spec vdd_min]
    lassign $zeq re im
    set im       [expr {$im + $x_d}]
    set current  [expr {4 * $vdd / acos(-1) / hypot($re, $im)}]
    set quadrant [expr {$im * $im / ($re * $re + $im * $im)}]
    set pmos     [expr {[swadt::chartable::value $table ss_hot $vdd pmos ron_ohm_um] / $pmos_um}]
    set nmos     [expr {[swadt::chartable::value $table ss_hot $vdd nmos ron_ohm_um] / $nmos_um}]
    set series   [expr {[dict get $tank r1] + $pmos + $nmos}]
    expr {0.5 * $current * $current * ($pmos + $quadrant * $series)}
}

# ----------------------------------------------------------------------------
# X_D and loss of one PMOS candidate
# ----------------------------------------------------------------------------
# X_D is the largest of the least reactances of the corners and supplies.
# Returns an empty dict when some corner and supply cannot be met.

proc swadt::sizing::candidate {spec table base nmos_um count finger} {
    set omega  [dict get $base omega]
    set zeq    [swadt::link::zeq $base [dict get $spec k_min]]
    set margin [dict get $spec charge_margin]
    set width  [expr {$count * $finger}]
    set x_d    0.0
    foreach corner $::swadt::chartable::corners {
        foreach vdd [list [dict get $spec vdd_min] [dict get $spec vdd_max]] {
            set need [expr {$margin * [charge_need $table $corner $vdd $width $nmos_um]}]
            set x    [least_reactance $omega $zeq $vdd $need]
            if {$x < 0} {
                return {}
            }
            set x_d [expr {max($x_d, $x)}]
        }
    }
    dict create pmos_fingers $count pmos_finger_um $finger pmos_um $width x_d $x_d \
        loss_w [loss $spec $table $base $zeq $width $nmos_um $x_d]
}

# ----------------------------------------------------------------------------
# PMOS width and X_D for one NMOS width
# ----------------------------------------------------------------------------
# Candidates are whole leaves of the PMOS leaf's stripes, up to the finger
# budget. The one with the least loss is kept.

proc swadt::sizing::pmos_search {spec table base nmos_um leaf} {
    set most    [dict get $spec fingers_max]
    set finger  [dict get $leaf width_um]
    set stripes [dict get $leaf stripes]
    set best    {}
    if {$finger > [finger_limit $spec] + 1e-6} {
        error "PMOS: the leaf's $finger um stripes are wider than finger_width_max ([finger_limit $spec] um)"
    }
    for {set count $stripes} {$count <= $most} {incr count $stripes} {
        set trial [candidate $spec $table $base $nmos_um $count $finger]
        if {$trial ne "" && ($best eq "" || [dict get $trial loss_w] < [dict get $best loss_w])} {
            set best $trial
        }
    }
    if {$best eq ""} {
        error "PMOS: no width up to $most fingers of $finger um reaches Q_max >=\
            [dict get $spec charge_margin] Q_need at k_min at every corner and supply"
    }
    return $best
}

proc swadt::sizing::finger_limit {spec} {
    expr {[dict get $spec finger_width_max] * 1e6}
}

# ----------------------------------------------------------------------------
# Fixed deadtime of the open-loop bench
# ----------------------------------------------------------------------------
# The transition starts when one NMOS turns off and is centred on the edge of
# the bridge voltage's fundamental. The drain needs about t_tr = Q_need /
# (I_pk sin(phi)) to swing, and the tank current reverses phi / omega after
# the centre, so the opposite NMOS must turn on between t_tr and
# t_tr / 2 + phi / omega after the start. The two drains swing one after
# the other, which takes longer than t_tr in simulation, so the bench takes
# the late end of the window.

proc swadt::sizing::deadtime {spec table tank pmos_um nmos_um} {
    set vdd   [dict get $spec vdd_max]
    set drive [swadt::link::point $tank [dict get $spec k_nom] $vdd]
    set need  [charge_need $table tt $vdd $pmos_um $nmos_um]
    set phi   [expr {[dict get $drive phi_deg] * acos(-1) / 180}]
    set swing [expr {$need / ([dict get $drive i_pk] * sin($phi))}]
    set late  [expr {$swing / 2 + $phi / [dict get $tank omega]}]
    if {$late <= $swing} {
        error "no deadtime window at k_nom: the drain swings in [format %.2f [expr {$swing * 1e9}]] ns\
            but the current reverses after [format %.2f [expr {$late * 1e9}]] ns"
    }
    list $late $swing $late
}

# ----------------------------------------------------------------------------
# Whole sizing
# ----------------------------------------------------------------------------
# The NMOS width sets part of C_P and so X_D, and X_D sets the NMOS current,
# so the two are repeated until the drawn NMOS width settles.

proc swadt::sizing::run {spec table leaves} {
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

    set base [swadt::link::tank $spec 0.0]
    lassign [fingers [nmos_width $spec $table $base] $nleaf $most $widest NMOS] n_count n_finger
    set settled 0
    for {set pass 0} {$pass < 10} {incr pass} {
        set nmos_um [expr {$n_count * $n_finger}]
        set pmos    [pmos_search $spec $table $base $nmos_um [dict get $leaves pmos]]
        set tank    [swadt::link::tank $spec [dict get $pmos x_d]]
        set optimum [nmos_width $spec $table $tank]
        lassign [fingers $optimum $nleaf $most $widest NMOS] n_count n_finger
        if {$n_count * $n_finger == $nmos_um} {
            set settled 1
            break
        }
    }
    if {!$settled} {
        error "NMOS width and X_D did not settle in 10 passes"
    }

    # operating points
    set pmos_um [dict get $pmos pmos_um]
    set margin  [dict get $spec charge_margin]
    set points  {}
    set bound   {}
    foreach k [list [dict get $spec k_min] [dict get $spec k_nom] [dict get $spec k_max]] {
        foreach vdd [list [dict get $spec vdd_min] [dict get $spec vdd_max]] {
            set drive [swadt::link::point $tank $k $vdd]
            foreach corner $::swadt::chartable::corners {
                set need  [charge_need $table $corner $vdd $pmos_um $nmos_um]
                set ratio [expr {[dict get $drive q_max] / $need}]
                lappend points [dict create k $k vdd $vdd corner $corner \
                    zeq_re  [dict get $drive zeq_re] \
                    zeq_im  [dict get $drive zeq_im] \
                    phi_deg [dict get $drive phi_deg] \
                    i_pk    [dict get $drive i_pk] \
                    p_out   [dict get $drive p_out] \
                    q_max   [dict get $drive q_max] \
                    q_need  $need \
                    ratio   $ratio]
                if {$k == [dict get $spec k_min] && ($bound eq "" || $ratio < [lindex $bound 2])} {
                    set bound [list $corner $vdd $ratio]
                }
            }
        }
    }

    lassign [deadtime $spec $table $tank $pmos_um $nmos_um] tdead early late
    set tt_vdd  [dict get $spec vdd_max]
    set k_max   [dict get $spec k_max]
    set k_nom   [dict get $spec k_nom]
    dict create \
        spec            $spec \
        nmos_fingers    $n_count \
        nmos_finger_um  $n_finger \
        nmos_l_um       [swadt::chartable::value $table tt $tt_vdd nmos l_um] \
        pmos_fingers    [dict get $pmos pmos_fingers] \
        pmos_finger_um  [dict get $pmos pmos_finger_um] \
        pmos_l_um       [swadt::chartable::value $table tt $tt_vdd pmos l_um] \
        nmos_um         $nmos_um \
        nmos_optimum_um $optimum \
        pmos_um         $pmos_um \
        nmos_ron_ohm    [expr {[swadt::chartable::value $table tt $tt_vdd nmos ron_ohm_um] / $nmos_um}] \
        pmos_ron_ohm    [expr {[swadt::chartable::value $table tt $tt_vdd pmos ron_ohm_um] / $pmos_um}] \
        loss_w          [dict get $pmos loss_w] \
        x_d             [dict get $pmos x_d] \
        tdead           $tdead \
        tdead_window    [list $early $late] \
        x_d_corner      [lindex $bound 0] \
        x_d_vdd         [lindex $bound 1] \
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
        points          $points
}
