# ============================================================================
# faults.tcl   predicted figures of the planted circuit faults
# ============================================================================

namespace eval swadt::faults {}

proc swadt::faults::point {sizing key corner vdd k} {
    foreach entry [dict get $sizing $key] {
        if {[dict get $entry corner] eq $corner && [dict get $entry vdd] == $vdd
                && [dict get $entry k] == $k} {
            return $entry
        }
    }
    error "faults: no entry of $key at $corner, $vdd V, k $k"
}

# ----------------------------------------------------------------------------
# PMOS finger count halved
# ----------------------------------------------------------------------------
# Bridge efficiency from conduction alone, Re(Z_EQ) against both switches in
# series. It leaves out gate drive, controller and switching loss, so it
# reads a few points above the bench, for the clean and the faulted bridge
# alike. The fault keeps exactly half of the sized fingers, the lower half
# of an odd count, and the tiler closes an odd count with a one-stripe leaf.

proc swadt::faults::halved {fingers} {
    if {![string is integer -strict $fingers] || $fingers < 2} {
        error "faults: a PMOS of $fingers fingers cannot be halved"
    }
    expr {$fingers / 2}
}

proc swadt::faults::efficiency {zeq_re r_sw} {
    if {$zeq_re <= 0 || $r_sw < 0} {
        error "faults: Re(Z_EQ) $zeq_re or switch resistance $r_sw out of range"
    }
    expr {100.0 * $zeq_re / ($zeq_re + $r_sw)}
}

proc swadt::faults::pmos_halved {sizing table corner vdd k} {
    set entry [point $sizing points $corner $vdd $k]
    set pmos  [dict get $sizing pmos_um]
    set nmos  [dict get $sizing nmos_um]
    set count [dict get $sizing pmos_fingers]
    set kept  [expr {$pmos * [halved $count] / double($count)}]
    set clean [swadt::sizing::switch_resistance $table $corner $vdd $pmos $nmos]
    set half  [swadt::sizing::switch_resistance $table $corner $vdd $kept $nmos]
    set re    [dict get $entry zeq_re]
    dict create fault pmos_halved row efficiency corner $corner vdd $vdd k $k \
        figure efficiency_pct limit "at least 80" \
        clean [efficiency $re $clean] faulted [efficiency $re $half] \
        r_clean $clean r_faulted $half pmos_um $kept
}

# The same fault on the drain at turn-on. The loop puts NT2's rise a sense
# delay t_cp after the drain has swung, and the tank current reverses t_late
# after the transition starts, so the lock point keeps t_late - t_swing - t_cp
# before the drain rings back. Half the PMOS raises the switch resistance,
# which takes phase from the primary current and brings t_late forward, and
# takes charge off the drains, which shortens t_swing. The model ranks the
# points by that slack; it gives no drain voltage, and at the tightest points
# of the clean design it reads a little below zero where the bench still
# turns on soft.

proc swadt::faults::lock_slack {omega total vdd charge logic corner pmos_um nmos_um} {
    lassign [swadt::sizing::window $omega $total $vdd $charge $corner $pmos_um $nmos_um] - swing late
    expr {$late - $swing - [dict get [swadt::loop::entry $logic $corner $vdd] t_cp]}
}

proc swadt::faults::slack {sizing table charge logic corner vdd k pmos_um} {
    set spec  [dict get $sizing spec]
    set nmos  [dict get $sizing nmos_um]
    set tank  [swadt::link::tank $spec [dict get $sizing x_d] [dict get $sizing rrect_nom]]
    set r_sw  [swadt::sizing::switch_resistance $table $corner $vdd $pmos_um $nmos]
    set total [swadt::link::cadd [swadt::link::zeq $tank $k] [list $r_sw 0.0]]
    lock_slack [dict get $tank omega] $total $vdd $charge $logic $corner $pmos_um $nmos
}

# The entry of least faulted figure, the first of equals.
proc swadt::faults::least {entries} {
    if {![llength $entries]} {
        error "faults: no point to aim at"
    }
    set best {}
    foreach entry $entries {
        if {$best eq "" || [dict get $entry faulted] < [dict get $best faulted]} {
            set best $entry
        }
    }
    return $best
}

proc swadt::faults::pmos_halved_zvs {sizing table charge logic corner vdd k} {
    set pmos  [dict get $sizing pmos_um]
    set count [dict get $sizing pmos_fingers]
    set kept  [expr {$pmos * [halved $count] / double($count)}]
    set row   [expr {$vdd == [dict get $sizing spec vdd_min] ? "zvs_2v5" : "zvs"}]
    dict create fault pmos_halved row $row corner $corner vdd $vdd k $k \
        figure slack_ns limit "least slack of the zvs_2v5 points" \
        clean   [expr {1e9 * [slack $sizing $table $charge $logic $corner $vdd $k $pmos]}] \
        faulted [expr {1e9 * [slack $sizing $table $charge $logic $corner $vdd $k $kept]}] \
        pmos_um $kept
}

# ----------------------------------------------------------------------------
# Lock flip-flop removed
# ----------------------------------------------------------------------------
# Lock from reset by the timing model of swadt::loop::lock_time, with and
# without the DN that the flip-flop blocks. A lock later than the start
# bench can see, 10 cycles before its 60-cycle window ends, leaves the NMOS
# switching hard, so zvs_reset then fails.

proc swadt::faults::lock_cycles {sizing vcdl logic pump corner vdd k dn} {
    set lock   [dict get $sizing spec]
    set entry  [point $sizing presets $corner $vdd $k]
    set target {}
    foreach candidate [dict get $sizing lock_points] {
        if {[dict get $candidate half] == 1 && [dict get $candidate corner] eq $corner
                && [dict get $candidate vdd] == $vdd && [dict get $candidate k] == $k} {
            set target $candidate
        }
    }
    if {$target eq ""} {
        error "faults: no lock point of half 1 at $corner, $vdd V, k $k"
    }
    set blocks [swadt::loop::entry $logic $corner $vdd]
    set t_cp   [dict get $blocks t_cp]
    set i_cp   [swadt::loop::entry $pump $corner $vdd]
    set stages [dict get $sizing vcdl_stages]
    set slack  [expr {max(0.0, [dict get $entry t_late] - [dict get $entry t_swing] - $t_cp)}]
    set period [expr {1.0 / [dict get $lock frequency]}]
    if {[catch {swadt::loop::lock_time [swadt::loop::entry $vcdl $corner $vdd] $period \
            [expr {[dict get $target delay] / $stages}] $i_cp [dict get $sizing loop_cf] \
            $t_cp [expr {$slack / $stages}] [expr {$dn / $stages}]} cycles]} {
        if {![string match "lock_time: VCTRL stalls*" $cycles]
                && ![string match "lock_time: no lock*" $cycles]} {
            error $cycles
        }
        return never
    }
    return $cycles
}

proc swadt::faults::lock_flipflop {sizing vcdl logic pump corner vdd k {window 50}} {
    set t_cp    [dict get [swadt::loop::entry $logic $corner $vdd] t_cp]
    set clean   [lock_cycles $sizing $vcdl $logic $pump $corner $vdd $k 0.0]
    set faulted [lock_cycles $sizing $vcdl $logic $pump $corner $vdd $k $t_cp]
    dict create fault lock_flipflop row zvs_reset corner $corner vdd $vdd k $k \
        figure lock_cycles limit "lock within $window cycles" \
        clean $clean faulted $faulted \
        caught [expr {$faulted eq "never" || $faulted > $window}]
}

# ----------------------------------------------------------------------------
# One VCDL stage dropped
# ----------------------------------------------------------------------------
# With one stage fewer than sized every point falls short of its lock delay,
# by the whole of it when no stage is left. Half 1's gate then falls with
# the clock, so its deadtime is the non-overlap delay t_no2 alone, and the
# drain has swung that share of t_swing when NT2 turns on.

proc swadt::faults::stage_dropped {sizing logic corner vdd k} {
    if {[dict get $sizing vcdl_stages] != 1} {
        error "faults: the dropped-stage prediction covers a design of one VCDL stage only"
    }
    set entry  [point $sizing presets $corner $vdd $k]
    set swing  [dict get $entry t_swing]
    set short  [dict get [swadt::loop::entry $logic $corner $vdd] t_no2]
    dict create fault vcdl_stage_dropped \
        row [expr {$vdd == [dict get $sizing spec vdd_min] ? "zvs_2v5" : "zvs"}] \
        corner $corner vdd $vdd k $k figure vds_on_pct limit "at most 10" \
        clean [unswung [dict get $entry tdead] $swing] faulted [unswung $short $swing] \
        deadtime $short swing $swing
}

# Share of the supply left on the drain at turn-on, the swing taken as a
# ramp over t_swing.
proc swadt::faults::unswung {deadtime swing} {
    if {$swing <= 0} {
        error "faults: t_swing $swing is not positive"
    }
    expr {100.0 * max(0.0, 1.0 - $deadtime / $swing)}
}

# ----------------------------------------------------------------------------
# All three at their points
# ----------------------------------------------------------------------------
# PMOS halved at the efficiency's worst point, ss_hot, vdd_min and k_min,
# and at the zvs_2v5 point of least slack. The lock flip-flop at the
# zvs_reset point where the fault delays lock the most past the start
# bench's window, and the dropped stage at the zvs_2v5 point where the drain
# is left highest.

proc swadt::faults::predict {sizing table charge vcdl logic pump} {
    set spec [dict get $sizing spec]
    set couplings [list [dict get $spec k_min] [dict get $spec k_nom] [dict get $spec k_max]]
    set result [list [pmos_halved $sizing $table ss_hot [dict get $spec vdd_min] [dict get $spec k_min]]]

    set entries {}
    foreach corner $::swadt::chartable::corners {
        foreach k $couplings {
            lappend entries [pmos_halved_zvs $sizing $table $charge $logic $corner [dict get $spec vdd_min] $k]
        }
    }
    lappend result [least $entries]

    set best {}
    foreach corner $::swadt::chartable::corners {
        foreach k $couplings {
            set entry [lock_flipflop $sizing $vcdl $logic $pump $corner [dict get $spec vdd_max] $k]
            if {[dict get $entry clean] eq "never"} {
                continue
            }
            set late [expr {[dict get $entry faulted] eq "never" ? 1e9 : [dict get $entry faulted]}]
            set gain [expr {$late - [dict get $entry clean]}]
            if {$best eq "" || $gain > [lindex $best 0]} {
                set best [list $gain $entry]
            }
        }
    }
    if {$best eq ""} {
        error "faults: the timing model locks the clean design at no zvs_reset point"
    }
    lappend result [lindex $best 1]

    set best {}
    foreach corner $::swadt::chartable::corners {
        foreach k $couplings {
            set entry [stage_dropped $sizing $logic $corner [dict get $spec vdd_min] $k]
            if {$best eq "" || [dict get $entry faulted] > [dict get $best faulted]} {
                set best $entry
            }
        }
    }
    lappend result $best
}

