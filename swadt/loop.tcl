# ============================================================================
# loop.tcl   DLL loop filter, VCDL stage count and lock voltage
# ============================================================================

namespace eval swadt::loop {}

set swadt::loop::margin      0.25        ;# V, lock voltage to each end of the pump range
set swadt::loop::band        {0.25 0.5}  ;# least and greatest loop gain of UP per period
set swadt::loop::stages_most 8
set swadt::loop::unit_side   12e-6       ;# m, side of one cap_cmim square of C_F
set swadt::loop::unit_area   1.5e-3      ;# F/m2, cap_cmim at typ
set swadt::loop::columns     {i_up  i_dn  bottom   top   t_no1  t_no2  t_ckb  t_cp}
set swadt::loop::headers     {up_ua dn_ua bottom_v top_v no1_ns no2_ns ckb_ns cp_ns}
set swadt::loop::scales      {1e-6  1e-6  1.0      1.0   1e-9   1e-9   1e-9   1e-9}

# A table of one row per corner and supply, refused if any is missing,
# as {path rows}.
proc swadt::loop::complete {path table} {
    foreach corner $::swadt::chartable::corners {
        foreach supply $::swadt::chartable::supplies {
            if {![dict exists $table $corner $supply]} {
                error "$path: missing row $corner $supply"
            }
        }
    }
    dict create path $path rows $table
}

# ----------------------------------------------------------------------------
# Logic table
# ----------------------------------------------------------------------------
# Rows are "corner vdd up_ua dn_ua bottom_v top_v no1_ns no2_ns ckb_ns
# cp_ns". Values are kept in A, V and s. Every corner and supply must have
# one row of positive numbers, with the pump's bottom below its top.

proc swadt::loop::read_logic {path} {
    variable columns
    variable headers
    variable scales
    set table [dict create]
    set lines [dict create]
    foreach row [swadt::chartable::rows $path "logic table" [expr {2 + [llength $columns]}]] {
        lassign $row number corner supply fields
        set where "$path:$number"
        if {[dict exists $lines $corner $supply]} {
            error "$where: duplicate row $corner $supply, first on line [dict get $lines $corner $supply]"
        }
        dict set lines $corner $supply $number
        set values [dict create]
        foreach column $columns header $headers scale $scales value [lrange $fields 2 end] {
            if {![regexp $::swadt::spec::number_pattern $value] || $value <= 0} {
                error "$where: $header: not a positive number ($value)"
            }
            dict set values $column [expr {$value * $scale}]
        }
        if {[dict get $values bottom] >= [dict get $values top]} {
            error "$where: pump bottom [dict get $values bottom] V is not below its top [dict get $values top] V"
        }
        dict set table $corner $supply $values
    }
    complete $path $table
}

# ----------------------------------------------------------------------------
# VCDL table
# ----------------------------------------------------------------------------
# Rows are "corner vdd vctrl_v delay_ns", and the row of the greatest VCTRL
# of each corner and supply reads "past": there the delay passes half a
# period. Every corner and supply needs at least two delays below it, at
# distinct control voltages, and the delay must not fall as VCTRL rises.
# The curve is kept as {vctrl delay ...} in V and s.

proc swadt::loop::read_vcdl {path} {
    set found [dict create]
    foreach row [swadt::chartable::rows $path "VCDL table" 4] {
        lassign $row number corner supply fields
        set where "$path:$number"
        lassign $fields - - vctrl delay
        if {![regexp $::swadt::spec::number_pattern $vctrl] || $vctrl < 0} {
            error "$where: vctrl_v: not a number of 0 V or more ($vctrl)"
        }
        if {$delay ne "past" && (![regexp $::swadt::spec::number_pattern $delay] || $delay <= 0)} {
            error "$where: delay_ns: neither a positive number nor past ($delay)"
        }
        set vctrl [expr {double($vctrl)}]
        if {[dict exists $found $corner $supply $vctrl]} {
            error "$where: duplicate row $corner $supply $vctrl V,\
                first on line [lindex [dict get $found $corner $supply $vctrl] 0]"
        }
        dict set found $corner $supply $vctrl [list $number $delay]
    }

    set table [dict create]
    foreach corner $::swadt::chartable::corners {
        foreach supply $::swadt::chartable::supplies {
            if {![dict exists $found $corner $supply]} {
                error "$path: no rows for $corner $supply V"
            }
            set curve {}
            set past  {}
            foreach vctrl [lsort -real [dict keys [dict get $found $corner $supply]]] {
                lassign [dict get $found $corner $supply $vctrl] number delay
                if {$past ne ""} {
                    error "$path:$number: $corner $supply V: a row above the past row at $past V"
                }
                if {$delay eq "past"} {
                    set past $vctrl
                    continue
                }
                set delay [expr {$delay * 1e-9}]
                if {[llength $curve] > 0 && $delay < [lindex $curve end]} {
                    error "$path:$number: $corner $supply V: the delay falls as VCTRL rises"
                }
                lappend curve $vctrl $delay
            }
            if {$past eq ""} {
                error "$path: $corner $supply V: no past row, the curve does not reach half a period"
            }
            if {[llength $curve] < 4} {
                error "$path: $corner $supply V: fewer than two delays below the past row"
            }
            dict set table $corner $supply [dict create curve $curve past $past]
        }
    }
    dict create path $path rows $table
}

# ----------------------------------------------------------------------------
# Pump table
# ----------------------------------------------------------------------------
# Rows are "corner vdd vctrl_v up_ua dn_ua": the UP and DN currents of a
# pump biased from its own VCDL, against that VCDL's control voltage. Each
# corner and supply needs at least two rows at distinct, rising control
# voltages and positive currents. Kept as {vctrl up dn ...} in V and A.

proc swadt::loop::read_pump {path} {
    set found [dict create]
    foreach row [swadt::chartable::rows $path "pump table" 5] {
        lassign $row number corner supply fields
        set where "$path:$number"
        lassign $fields - - vctrl up dn
        if {![regexp $::swadt::spec::number_pattern $vctrl] || $vctrl < 0} {
            error "$where: vctrl_v: not a number of 0 V or more ($vctrl)"
        }
        foreach name {up dn} value [list $up $dn] {
            if {![regexp $::swadt::spec::number_pattern $value] || $value <= 0} {
                error "$where: ${name}_ua: not a positive number ($value)"
            }
        }
        set curve {}
        if {[dict exists $found $corner $supply]} {
            set curve [dict get $found $corner $supply]
            set last [lindex $curve end-2]
            if {$vctrl <= $last} {
                error "$where: $corner $supply V: VCTRL $vctrl V does not rise past $last V"
            }
        }
        lappend curve [expr {double($vctrl)}] [expr {$up * 1e-6}] [expr {$dn * 1e-6}]
        dict set found $corner $supply $curve
    }
    set table [dict create]
    foreach corner $::swadt::chartable::corners {
        foreach supply $::swadt::chartable::supplies {
            if {![dict exists $found $corner $supply]} {
                error "$path: no rows for $corner $supply V"
            }
            set curve [dict get $found $corner $supply]
            if {[llength $curve] < 6} {
                error "$path: $corner $supply V: fewer than two rows"
            }
            dict set table $corner $supply [dict create curve $curve]
        }
    }
    dict create path $path rows $table
}

# UP and DN currents at a control voltage, linear between the rows. A
# voltage outside the characterised rows is refused.
proc swadt::loop::current {pump vctrl} {
    set curve [dict get $pump curve]
    if {$vctrl < [lindex $curve 0] - 1e-9 || $vctrl > [lindex $curve end-2] + 1e-9} {
        error [format "VCTRL %.3f V lies outside the pump table's %.2f..%.2f V" \
            $vctrl [lindex $curve 0] [lindex $curve end-2]]
    }
    foreach {v0 u0 d0} [lrange $curve 0 end-3] {v1 u1 d1} [lrange $curve 3 end] {
        if {$vctrl <= $v1 + 1e-9} {
            set fraction [expr {min(1.0, max(0.0, ($vctrl - $v0) / ($v1 - $v0)))}]
            return [list [expr {$u0 + $fraction * ($u1 - $u0)}] [expr {$d0 + $fraction * ($d1 - $d0)}]]
        }
    }
    lrange $curve end-1 end
}

# ----------------------------------------------------------------------------
# Detector gain table
# ----------------------------------------------------------------------------
# Rows are "corner vdd g_pd_up g_pd_dn": the detector's gain G_PD, the
# change of UP width per change of the VCDL delay, and the same of DN, at
# each corner and supply, as characterised on the extracted loop
# (benches/study/gpd.tab). Positive numbers, one row each.

proc swadt::loop::read_gpd {path} {
    set table [dict create]
    set lines [dict create]
    foreach row [swadt::chartable::rows $path "detector gain table" 4] {
        lassign $row number corner supply fields
        if {[dict exists $lines $corner $supply]} {
            error "$path:$number: duplicate row $corner $supply,\
                first on line [dict get $lines $corner $supply]"
        }
        dict set lines $corner $supply $number
        set entry [dict create]
        foreach name {g_pd_up g_pd_dn} key {g_pd g_pd_dn} value [lrange $fields 2 3] {
            if {![regexp $::swadt::spec::number_pattern $value] || $value <= 0} {
                error "$path:$number: $name: not a positive number ($value)"
            }
            dict set entry $key [expr {double($value)}]
        }
        dict set table $corner $supply $entry
    }
    complete $path $table
}

# ----------------------------------------------------------------------------
# Rows at a corner and supply
# ----------------------------------------------------------------------------
# The supplies must be exactly the characterised ones, as for the switches.

proc swadt::loop::entry {table corner vdd} {
    foreach supply $::swadt::chartable::supplies {
        if {$supply == $vdd && [dict exists $table rows $corner $supply]} {
            return [dict get $table rows $corner $supply]
        }
    }
    error "[dict get $table path]: no $corner row at $vdd V\
        (the table holds [join $::swadt::chartable::supplies { and }] V)"
}

# ----------------------------------------------------------------------------
# VCDL curve
# ----------------------------------------------------------------------------
# Linear between the characterised points. Above the last delay the curve
# is not known up to the past row, so the stage gives at least that last
# delay, which is what delay returns there, with known = 0.

proc swadt::loop::delay {stage vctrl} {
    set curve [dict get $stage curve]
    if {$vctrl < [lindex $curve 0] - 1e-9} {
        error [format "VCTRL %.3f V lies below the characterised curve, which starts at %.2f V" \
            $vctrl [lindex $curve 0]]
    }
    if {$vctrl > [lindex $curve end-1] + 1e-9} {
        return [list [lindex $curve end] 0]
    }
    foreach {v0 d0} [lrange $curve 0 end-2] {v1 d1} [lrange $curve 2 end] {
        if {$vctrl <= $v1 + 1e-9} {
            set fraction [expr {min(1.0, max(0.0, ($vctrl - $v0) / ($v1 - $v0)))}]
            return [list [expr {$d0 + $fraction * ($d1 - $d0)}] 1]
        }
    }
}

# VCTRL at which the stage gives a delay, from the first segment that
# rises through it.
proc swadt::loop::inverse {stage delay} {
    set curve [dict get $stage curve]
    if {$delay < [lindex $curve 1] || $delay > [lindex $curve end]} {
        error [format "delay %.2f ns lies outside the characterised %.2f..%.2f ns" \
            [expr {$delay * 1e9}] [expr {[lindex $curve 1] * 1e9}] [expr {[lindex $curve end] * 1e9}]]
    }
    if {$delay == [lindex $curve 1]} {
        return [lindex $curve 0]
    }
    set previous {}
    foreach {vctrl value} $curve {
        if {$previous ne "" && $value >= $delay && $value > [lindex $previous 1]} {
            lassign $previous v0 d0
            return [expr {$v0 + ($vctrl - $v0) * ($delay - $d0) / ($value - $d0)}]
        }
        set previous [list $vctrl $value]
    }
}

# Slope of the curve at VCTRL, in s/V: the change of the delay over
# VCTRL +- half_step, clipped to the characterised curve, so that the slope
# does not jump where the linear segments meet.
set swadt::loop::half_step 0.025

proc swadt::loop::slope {stage vctrl} {
    variable half_step
    set curve [dict get $stage curve]
    set first [lindex $curve 0]
    set last  [lindex $curve end-1]
    if {$vctrl < $first - 1e-9 || $vctrl > $last + 1e-9} {
        error [format "VCTRL %.3f V lies outside the characterised curve" $vctrl]
    }
    set low  [expr {max($first, $vctrl - $half_step)}]
    set high [expr {min($last, $vctrl + $half_step)}]
    expr {([lindex [delay $stage $high] 0] - [lindex [delay $stage $low] 0]) / ($high - $low)}
}

# ----------------------------------------------------------------------------
# Lock delay of each half
# ----------------------------------------------------------------------------
# Half 1 locks when TX2, falling t_swing after NT1 falls, reaches the sense
# inverter and its delay t_cp later meets NT2's rise, t_no2 after CLK falls.
# Its VCDL starts at CLK's rise, so it must delay by T/2 + t_no2 - t_swing -
# t_cp. Half 2 is the mirror on NT1's rise, t_no1 after CLK rises, but its
# VCDL starts at ckb's rise, t_ckb after CLK falls, so it must delay by
# T/2 + t_no1 - t_ckb - t_swing - t_cp. Both gate paths are taken as equal.

proc swadt::loop::lock_delays {spec presets logic} {
    set half   [expr {0.5 / [dict get $spec frequency]}]
    set points {}
    foreach preset $presets {
        set corner [dict get $preset corner]
        set vdd    [dict get $preset vdd]
        set k      [dict get $preset k]
        set swing  [dict get $preset t_swing]
        set blocks [entry $logic $corner $vdd]
        dict with blocks {}
        foreach number {1 2} delay [list \
                [expr {$half + $t_no2 - $swing - $t_cp}] \
                [expr {$half + $t_no1 - $t_ckb - $swing - $t_cp}]] {
            if {$delay <= 0} {
                error [format "half %d, %s %s V, k %s: no lock delay is left (%.2f ns)" \
                    $number $corner $vdd $k [expr {$delay * 1e9}]]
            }
            lappend points [dict create half $number corner $corner vdd $vdd k $k delay $delay]
        }
    }
    return $points
}

proc swadt::loop::name {point} {
    format "half %s, %s %s V, k %s" [dict get $point half] [dict get $point corner] \
        [dict get $point vdd] [dict get $point k]
}

# ----------------------------------------------------------------------------
# Stage count
# ----------------------------------------------------------------------------
# A count of stages in series covers a point when its delay range, from
# VCTRL at the pump's bottom plus the margin to VCTRL at its top less the
# margin, holds the lock delay. The shortfall is how far the delay lies
# outside that range. No stage gives no delay.

proc swadt::loop::reach {vcdl logic corner vdd count} {
    variable margin
    set blocks [entry $logic $corner $vdd]
    set low    [expr {[dict get $blocks bottom] + $margin}]
    set high   [expr {[dict get $blocks top] - $margin}]
    if {$low >= $high} {
        error [format "%s %s V: the pump range %.2f..%.2f V leaves nothing inside a %.2f V margin" \
            $corner $vdd [dict get $blocks bottom] [dict get $blocks top] $margin]
    }
    set stage [entry $vcdl $corner $vdd]
    lassign [delay $stage $low] shortest known
    if {!$known} {
        error [format "%s %s V: the VCDL curve ends below %.2f V, the pump's bottom plus the margin" \
            $corner $vdd $low]
    }
    lassign [delay $stage $high] longest known
    list [expr {$count * $shortest}] [expr {$count * $longest}] $known $low $high
}

proc swadt::loop::shortfall {vcdl logic point count} {
    if {$count == 0} {
        return [dict get $point delay]
    }
    lassign [reach $vcdl $logic [dict get $point corner] [dict get $point vdd] $count] shortest longest
    set delay [dict get $point delay]
    expr {max(0.0, $delay - $longest, $shortest - $delay)}
}

# The point of the greatest shortfall, the first of equals.
proc swadt::loop::worst {vcdl logic points count} {
    set worst {}
    foreach point $points {
        set short [shortfall $vcdl $logic $point $count]
        if {$worst eq "" || $short > [lindex $worst 1]} {
            set worst [list $point $short]
        }
    }
    return $worst
}

# The least count that covers every point, with the point where one stage
# fewer falls short most. More stages only lengthen the shortest delay, so
# the search stops at a fixed count and names the closest miss.
proc swadt::loop::stage_count {vcdl logic points} {
    variable stages_most
    set best {}
    for {set count 1} {$count <= $stages_most} {incr count} {
        lassign [worst $vcdl $logic $points $count] point short
        if {$short == 0} {
            lassign [worst $vcdl $logic $points [expr {$count - 1}]] fewer fewer_short
            return [list $count [dict merge $fewer [dict create stages [expr {$count - 1}] \
                shortfall $fewer_short]]]
        }
        if {$best eq "" || $short < [lindex $best 2]} {
            set best [list $count $point $short]
        }
    }
    lassign $best count point short
    error [format "no VCDL stage count up to %d covers the lock delay at every point:\
        the closest, %d, falls short by %.2f ns at %s" $stages_most $count [expr {$short * 1e9}] \
        [name $point]]
}

# ----------------------------------------------------------------------------
# Lock voltage
# ----------------------------------------------------------------------------
# VCTRL at which the stages give the lock delay, against the pump's range.
# A lock closer than the margin to either end, or outside the range, fails
# the sizing at that point.

proc swadt::loop::locks {vcdl logic points count} {
    variable margin
    set locks {}
    foreach point $points {
        set corner [dict get $point corner]
        set vdd    [dict get $point vdd]
        set blocks [entry $logic $corner $vdd]
        set bottom [dict get $blocks bottom]
        set top    [dict get $blocks top]
        if {[catch {inverse [entry $vcdl $corner $vdd] [expr {[dict get $point delay] / $count}]} vctrl]} {
            error "[name $point]: no lock voltage for $count stage(s): $vctrl"
        }
        set low  [expr {$vctrl - $bottom}]
        set high [expr {$top - $vctrl}]
        if {$low < 0 || $high < 0} {
            error [format "%s: lock voltage %.3f V lies outside the pump range %.3f..%.3f V" \
                [name $point] $vctrl $bottom $top]
        }
        foreach end {bottom top} distance [list $low $high] {
            if {$distance < $margin - 1e-9} {
                error [format "%s: lock voltage %.3f V lies %.3f V from the pump's %s of %.3f V,\
                    closer than the %.2f V margin" [name $point] $vctrl $distance $end \
                    [set $end] $margin]
            }
        }
        lappend locks [dict merge $point [dict create vctrl $vctrl bottom $bottom top $top \
            margin_low $low margin_high $high]]
    }
    return $locks
}

# ----------------------------------------------------------------------------
# Loop filter
# ----------------------------------------------------------------------------
# C_F = K_VCDL I_cp / g for g = 2 pi / fu_ratio, rounded to whole cap_cmim
# squares, at least one. g is taken again with the rounded C_F. The loop
# updates once a period, so beside the single-pole f_u = g f / (2 pi) the
# discrete -ln(1 - g) f / (2 pi) is given, which needs g below 1.

proc swadt::loop::bandwidth {g frequency} {
    if {$g <= 0 || $g >= 1} {
        error [format "loop gain g = %.3f per period lies outside 0..1" $g]
    }
    set pi [expr {acos(-1)}]
    list [expr {$g * $frequency / (2 * $pi)}] [expr {-log(1 - $g) * $frequency / (2 * $pi)}]
}

proc swadt::loop::filter {k_vcdl i_cp fu_ratio frequency} {
    variable unit_side
    variable unit_area
    set target [expr {2 * acos(-1) / $fu_ratio}]
    set exact  [expr {$k_vcdl * $i_cp / $target}]
    set unit   [expr {$unit_side * $unit_side * $unit_area}]
    set units  [expr {max(1, round($exact / $unit))}]
    set cf     [expr {$units * $unit}]
    set g      [expr {$k_vcdl * $i_cp / $cf}]
    if {[catch {bandwidth $g $frequency} figures]} {
        error [format "C_F of %d cap_cmim square(s), %.3f pF: %s" $units [expr {$cf * 1e12}] $figures]
    }
    lassign $figures single discrete
    dict create g_target $target cf_exact $exact unit $unit units $units cf $cf g $g \
        fu $single fu_discrete $discrete
}

# ----------------------------------------------------------------------------
# Band of the loop gain
# ----------------------------------------------------------------------------
# Each product is G_PD K_VCDL I_up at one lock point, so that product over
# C_F is that point's loop gain of UP. From the count of squares that the
# nominal sizing gives, squares are added while the greatest gain lies
# above the band and taken off while the least lies below it and one
# square fewer keeps the greatest inside. Products spread wider than the
# band, or a count that still leaves a gain outside it, fail the sizing.
# Returns the count of squares.

proc swadt::loop::band {products units unit} {
    variable band
    lassign $band low high
    if {[llength $products] == 0} {
        error "band: no loop gain to place"
    }
    foreach product $products {
        if {![string is double -strict $product] || $product <= 0} {
            error "band: a product is not a positive number ($product)"
        }
    }
    if {![string is integer -strict $units] || $units < 1 || $unit <= 0} {
        error "band: $units squares of $unit F"
    }
    set most  [tcl::mathfunc::max {*}$products]
    set least [tcl::mathfunc::min {*}$products]
    if {$most / $least > $high / $low * (1 + 1e-9)} {
        error [format "the loop gains spread %.2f to 1 over the corners and supplies,\
            wider than the band of %.2f to %.2f" [expr {$most / $least}] $low $high]
    }
    while {$most / ($units * $unit) > $high} {
        incr units
    }
    while {$units > 1 && $least / ($units * $unit) < $low
            && $most / (($units - 1) * $unit) <= $high} {
        incr units -1
    }
    if {$least / ($units * $unit) < $low} {
        error [format "no whole count of squares keeps the loop gain within %.2f to %.2f:\
            %d squares give %.3f to %.3f" $low $high $units [expr {$least / ($units * $unit)}] \
            [expr {$most / ($units * $unit)}]]
    }
    return $units
}

# ----------------------------------------------------------------------------
# Lock from reset
# ----------------------------------------------------------------------------
# Reset leaves VCTRL at 0 V and NT1 on for the VCDL's shortest delay, so
# the deadtime is far too long. While both NMOS are off the drains follow
# the tank current: TX2 falls soon after NT1 and rises again when the
# current reverses, about a quarter period after the middle of NT1's
# on-time. UP runs from the sensed fall, t_cp after it, to that return, so
# it lasts at most T/4 - delay/2 - t_cp however long the deadtime is. Each
# cycle VCTRL gains I_cp UP / C_F with UP the lesser of that and the timing
# error, and lock is the first cycle whose error lies within the ZVS margin
# left past the lock point, t_late - t_swing - t_cp. Returns the cycles from
# the release of RSTN. Without the lock flip-flop, each cycle in which the
# drain returns before NT2 rises also ends in a DN of width dn, once NT2
# pulls TX2 down again. I_cp is a number, or a pump entry whose UP current
# at each cycle's VCTRL is taken, since the pump follows its VCDL's bias.
# Once the error is inside the window, UP is G_PD times the error, the
# detector gain of the characterised table (1 when not given).

proc swadt::loop::lock_time {stage period lock_delay i_cp cf t_cp margin {dn 0.0} {limit 1000} {g_pd 1.0}} {
    set pump {}
    if {[llength $i_cp] > 1} {
        if {[catch {dict get $i_cp curve}]} {
            error "lock_time: i_cp is neither a number nor a pump entry ($i_cp)"
        }
        set pump $i_cp
        set i_cp 1.0
    }
    foreach name {period lock_delay i_cp cf t_cp margin dn g_pd} {
        set value [set $name]
        if {![string is double -strict $value]} {
            error "lock_time: $name is not a number ($value)"
        }
    }
    if {$period <= 0 || $i_cp <= 0 || $cf <= 0 || $margin < 0 || $g_pd <= 0} {
        error "lock_time: period, I_cp, C_F and G_PD must be positive and the margin not negative"
    }
    set vctrl [lindex [dict get $stage curve] 0]
    for {set cycle 0} {$cycle < $limit} {incr cycle} {
        if {$pump ne ""} {
            set i_cp [lindex [current $pump $vctrl] 0]
        }
        set delay [lindex [delay $stage $vctrl] 0]
        set error [expr {$lock_delay - $delay}]
        if {$error <= $margin} {
            return $cycle
        }
        set window [expr {$period / 4.0 - $delay / 2.0 - $t_cp}]
        if {$window <= 0} {
            error [format "lock_time: the UP window closes at VCTRL %.3f V, %.2f ns short of lock" \
                $vctrl [expr {$error * 1e9}]]
        }
        set pulse [expr {$g_pd * $error > $window ? $window - $dn : $g_pd * $error}]
        if {$pulse <= 0} {
            error [format "lock_time: VCTRL stalls at %.3f V, %.2f ns short of lock" \
                $vctrl [expr {$error * 1e9}]]
        }
        set vctrl [expr {$vctrl + $i_cp * $pulse / $cf}]
    }
    error "lock_time: no lock within $limit cycles"
}

# ----------------------------------------------------------------------------
# Whole loop sizing
# ----------------------------------------------------------------------------
# The lock of half 1 at tt, vdd_max and k_nom sets K_VCDL, the pump's UP
# current there and the detector gain G_PD, and so C_F for fu_ratio. C_F is
# then moved by whole squares until the loop gain of UP, G_PD K_VCDL I_up /
# C_F, lies within the band at every lock point of every corner, supply,
# coupling and half, each at its own lock voltage. The loop gain of DN,
# G_PD,DN K_VCDL I_dn / C_F, is given beside it; the detector's DN gain
# spreads too widely over the corners for one C_F to hold both (doc/
# controller.md, section 9), so the report flags a DN gain outside the band
# and the sizing does not place it. Returns the keys that the size command
# adds to the sizing dict.

proc swadt::loop::run {spec presets vcdl logic pump gpd} {
    variable margin
    variable band
    set points [lock_delays $spec $presets $logic]
    lassign [stage_count $vcdl $logic $points] stages short
    set locks  [locks $vcdl $logic $points $stages]

    # gain products at every lock point, and the nominal one among them
    set top [dict get $spec vdd_max]
    set gains {}
    set nominal {}
    foreach lock $locks {
        set corner [dict get $lock corner]
        set vdd    [dict get $lock vdd]
        set vctrl  [dict get $lock vctrl]
        set k      [expr {$stages * [slope [entry $vcdl $corner $vdd] $vctrl]}]
        if {[catch {current [entry $pump $corner $vdd] $vctrl} currents]} {
            error "[name $lock]: $currents"
        }
        lassign $currents up dn
        set g_pd   [dict get [entry $gpd $corner $vdd] g_pd]
        set g_dn   [dict get [entry $gpd $corner $vdd] g_pd_dn]
        set gain [dict merge $lock [dict create k_vcdl $k i_up $up i_dn $dn g_pd $g_pd \
            product [expr {$g_pd * $k * $up}] product_dn [expr {$g_dn * $k * $dn}]]]
        lappend gains $gain
        if {[dict get $lock half] == 1 && $corner eq "tt" && $vdd == $top
                && [dict get $lock k] == [dict get $spec k_nom]} {
            set nominal $gain
        }
    }
    if {$nominal eq ""} {
        error "no lock point of half 1 at tt, $top V, k_nom = [dict get $spec k_nom]"
    }

    set stage  [entry $vcdl tt $top]
    foreach key {k_vcdl i_up i_dn g_pd} {
        set $key [dict get $nominal $key]
    }
    set filter [filter [expr {$g_pd * $k_vcdl}] $i_up [dict get $spec fu_ratio] [dict get $spec frequency]]
    set units  [band [lmap gain $gains {dict get $gain product}] [dict get $filter units] \
        [dict get $filter unit]]
    set cf     [expr {$units * [dict get $filter unit]}]
    set g      [expr {$g_pd * $k_vcdl * $i_up / $cf}]
    lassign [bandwidth $g [dict get $spec frequency]] fu fu_discrete

    set rows {}
    foreach corner $::swadt::chartable::corners {
        foreach vdd [list [dict get $spec vdd_min] [dict get $spec vdd_max]] {
            set blocks [entry $logic $corner $vdd]
            lassign [reach $vcdl $logic $corner $vdd $stages] shortest longest known low high
            set here {}
            foreach gain $gains {
                if {[dict get $gain corner] eq $corner && [dict get $gain vdd] == $vdd} {
                    lappend here $gain
                }
            }
            set g_up [lmap gain $here {expr {[dict get $gain product] / $cf}}]
            set g_dn [lmap gain $here {expr {[dict get $gain product_dn] / $cf}}]
            set step [lmap gain $here {expr {[dict get $gain k_vcdl] * [dict get $gain i_dn] \
                * [dict get $blocks t_cp] / $cf}}]
            lappend rows [dict create corner $corner vdd $vdd \
                i_cp    [dict get $blocks i_up] \
                i_up    [tcl::mathfunc::min {*}[lmap gain $here {dict get $gain i_up}]] \
                i_up_high [tcl::mathfunc::max {*}[lmap gain $here {dict get $gain i_up}]] \
                g_pd    [dict get [entry $gpd $corner $vdd] g_pd] \
                g_pd_dn [dict get [entry $gpd $corner $vdd] g_pd_dn] \
                g_low   [tcl::mathfunc::min {*}$g_up] \
                g_high  [tcl::mathfunc::max {*}$g_up] \
                g_dn_low [tcl::mathfunc::min {*}$g_dn] \
                g_dn    [tcl::mathfunc::max {*}$g_dn] \
                dn_step [tcl::mathfunc::max {*}$step] \
                bottom  [dict get $blocks bottom] \
                top     [dict get $blocks top] \
                t_cp    [dict get $blocks t_cp] \
                t_no1   [dict get $blocks t_no1] \
                t_no2   [dict get $blocks t_no2] \
                t_ckb   [dict get $blocks t_ckb] \
                t_zero  [lindex [delay [entry $vcdl $corner $vdd] 0.0] 0] \
                low     $low \
                high    $high \
                shortest $shortest \
                longest $longest \
                known   $known]
        }
    }

    # lock time and bandwidth of half 1 at the nominal point
    set preset {}
    foreach candidate $presets {
        if {[dict get $candidate corner] eq "tt" && [dict get $candidate vdd] == $top
                && [dict get $candidate k] == [dict get $spec k_nom]} {
            set preset $candidate
        }
    }
    if {$preset eq ""} {
        error "no tank preset at tt, $top V, k_nom = [dict get $spec k_nom]"
    }
    set period [expr {1.0 / [dict get $spec frequency]}]
    set t_cp   [dict get [entry $logic tt $top] t_cp]
    set slack  [expr {max(0.0, [dict get $preset t_late] - [dict get $preset t_swing] - $t_cp)}]
    set cycles [lock_time $stage $period [expr {[dict get $nominal delay] / $stages}] \
        [entry $pump tt $top] $cf $t_cp [expr {$slack / $stages}] 0.0 1000 $g_pd]
    set predict [dict create corner tt vdd $top k [dict get $spec k_nom] \
        lock_cycles $cycles fu_khz [expr {$fu_discrete / 1e3}]]

    set all_up [lmap gain $gains {expr {[dict get $gain product] / $cf}}]
    set all_dn [lmap gain $gains {expr {[dict get $gain product_dn] / $cf}}]
    dict create \
        vcdl_stages      $stages \
        vcdl_fewer       $short \
        loop_margin      $margin \
        loop_band        $band \
        loop_lock_v      [dict get $nominal vctrl] \
        loop_k_vcdl      $k_vcdl \
        loop_i_cp        $i_up \
        loop_i_dn        $i_dn \
        loop_g_pd        $g_pd \
        loop_g_target    [dict get $filter g_target] \
        loop_cf_exact    [dict get $filter cf_exact] \
        loop_cf_nominal  [dict get $filter units] \
        loop_cf_units    $units \
        loop_cf          $cf \
        loop_g           $g \
        loop_g_low       [tcl::mathfunc::min {*}$all_up] \
        loop_g_high      [tcl::mathfunc::max {*}$all_up] \
        loop_g_dn_low    [tcl::mathfunc::min {*}$all_dn] \
        loop_g_dn_high   [tcl::mathfunc::max {*}$all_dn] \
        loop_fu          $fu \
        loop_fu_discrete $fu_discrete \
        loop_blocks      $rows \
        lock_points      $locks \
        loop_predict     $predict
}
