# Sizing of the clock from the oscillator's equations and the device facts

namespace eval nr::sizing {}

# One checked quantity. bound is min (the value must not fall below the
# limit) or max. The margin is positive when the limit is met.
proc nr::sizing::check {name value bound limit unit} {
    foreach number [list $value $limit] {
        if {![string is double -strict $number]} {
            error "sizing: $name has a value or limit '$number' that is not a number"
        }
    }
    switch -- $bound {
        min {set margin [expr {$value - $limit}]}
        max {set margin [expr {$limit - $value}]}
        default {error "sizing: bound '$bound' of $name is neither min nor max"}
    }
    return [dict create name $name value $value bound $bound limit $limit unit $unit margin $margin]
}

# The record with the least margin, the first of equals
proc nr::sizing::worst {records} {
    if {[llength $records] == 0} {
        error "sizing: no records to pick the worst from"
    }
    set worst [lindex $records 0]
    foreach record [lrange $records 1 end] {
        if {[dict get $record margin] < [dict get $worst margin]} {
            set worst $record
        }
    }
    return $worst
}

proc nr::sizing::failures {records} {
    set failed {}
    foreach record $records {
        if {[dict get $record margin] < 0} {
            lappend failed $record
        }
    }
    return $failed
}

# MIM of width and length in um: the area and perimeter terms of the kit's
# cmim_core model, the area term scaled by the MIM corner
proc nr::sizing::mim_capacitance {width length scale} {
    return [expr {($scale * 1.5 * $width * $length + 0.04 * 2 * ($width + $length)) * 1e-15}]
}

proc nr::sizing::unit_capacitance {side scale} {
    return [nr::sizing::mim_capacitance $side $side $scale]
}

# Side of the unit on a 5 nm grid that comes closest to the capacitance
proc nr::sizing::unit_side {capacitance} {
    set target [expr {$capacitance * 1e15}]
    set side [expr {(-0.16 + sqrt(0.0256 + 6.0 * $target)) / 3.0}]
    return [expr {round($side * 200) / 200.0}]
}

proc nr::sizing::cap_scale {corner} {
    set cap typ
    if {[dict exists $corner cap]} {set cap [dict get $corner cap]}
    switch -- $cap {
        typ {return 1.0}
        wcs {return 1.1}
        bcs {return 0.9}
        default {error "sizing: unknown MIM corner '$cap'"}
    }
}

proc nr::sizing::vref1 {plan vdd} {
    set string [dict get $plan string]
    return [expr {$vdd * [dict get $string vref1_units] / [dict get $string units]}]
}

# Eq. (23), with Ctot the four stage capacitors and their nodes
proc nr::sizing::frequency {icontrol vref1 stages stage_capacitance} {
    return [expr {$icontrol / (2.0 * $vref1 * $stages * $stage_capacitance)}]
}

proc nr::sizing::icontrol {frequency vref1 stages stage_capacitance} {
    return [expr {2.0 * $vref1 * $stages * $stage_capacitance * $frequency}]
}

# The stage array for one pair: the unit, C0 and default code that centre
# the design in its window, from the drawn array's table (sizing/array.tcl).
#
# At each corner the stage capacitance is the array's C(code) plus the
# node capacitance Cpar of the pair, switch and comparator, and the period
# at fixed Icontrol is proportional to it plus the fixed time t of the
# period as capacitance, t Icontrol / (8 VREF1). The margins are those of
# the largest step against its limit and of the smaller range against its
# limit, each as a fraction of the limit, the worst over the corners. The
# step's margin grows with C0 and the range's falls, so for each default
# code C0 is found where they are equal, the code with the largest equal
# margin is kept, and of the units tried the one whose window is widest
# among those whose headroom stays positive with the stage capacitance, and
# so the current, raised by the model's tolerance against the drawn array.
namespace eval nr::sizing {
    variable arrays {}
}

proc nr::sizing::capacitors {plan limits facts devices pair tail} {
    variable arrays
    set key [list $pair $tail [dict get $plan trim] [dict get $plan array run]]
    if {[dict exists $arrays $key]} {
        return [dict get $arrays $key]
    }
    set best {}
    set tried {}
    foreach unit [dict get $plan trim units] {
        set candidate [nr::sizing::centre $plan $limits $facts $pair $unit]
        dict set candidate headroom_nominal [nr::sizing::headroom_margin \
            [nr::sizing::headroom_rows $plan $limits $facts $devices $pair $tail $candidate]]
        set headroom [nr::sizing::headroom_margin \
            [nr::sizing::headroom_rows $plan $limits $facts $devices $pair $tail $candidate \
                [expr {1 + [dict get $plan trim model_tolerance]}]]]
        dict set candidate headroom $headroom
        lappend tried [dict create unit $unit margin [dict get $candidate margin] \
            step_margin [dict get $candidate step_margin] range_margin [dict get $candidate range_margin] \
            window [dict get $candidate window] default [dict get $candidate default] \
            c0 [dict get $candidate c0] icontrol [dict get $candidate icontrol] \
            headroom_nominal [dict get $candidate headroom_nominal] headroom $headroom]
        if {$best eq ""} {
            set best $candidate
        } elseif {($headroom >= 0) != ([dict get $best headroom] >= 0)} {
            if {$headroom >= 0} {
                set best $candidate
            }
        } elseif {$headroom < 0} {
            if {$headroom > [dict get $best headroom]} {
                set best $candidate
            }
        } elseif {[dict get $candidate window] > [dict get $best window]} {
            set best $candidate
        }
    }
    dict set best tried $tried
    dict set arrays $key $best
    return $best
}

# Per corner: C(0) and d(k) of the array at this unit and C0 height, Cpar,
# and the fixed time's capacitance at the tt Icontrol of 10 MHz at the code
proc nr::sizing::array_corners {plan limits facts pair unit height default} {
    set table [dict get $plan array]
    set corners {}
    foreach corner [dict get $limits corners] {
        set name [dict get $corner name]
        set parts [nr::array::scaled $table $name [nr::sizing::cap_scale $corner] $unit $height]
        dict set parts cpar [dict get $facts $name nodes $pair]
        dict set parts vref1 [nr::sizing::vref1 $plan [dict get $corner vdd]]
        dict set parts fixed_time [dict get $plan fixed_time $name]
        dict set corners $name $parts
    }
    set tt [dict get $corners tt]
    set cstage [expr {[nr::array::code_capacitance [dict get $tt c0] [dict get $tt d] $default] + [dict get $tt cpar]}]
    set period [expr {1.0 / [dict get $plan frequency]}]
    set icontrol [expr {8 * [dict get $tt vref1] * $cstage / ($period - [dict get $tt fixed_time])}]
    dict for {name parts} $corners {
        dict set corners $name extra [expr {[dict get $parts cpar] \
            + [dict get $parts fixed_time] * $icontrol / (8 * [dict get $parts vref1])}]
        dict set corners $name trim [nr::array::trim [dict get $parts c0] [dict get $parts d] \
            [dict get $corners $name extra] $default]
    }
    return [list $corners $icontrol]
}

# Worst step and range margins over the corners, as fractions of the limits
proc nr::sizing::array_margins {corners limits} {
    set step_limit [nr::spice::limit $limits trim_step max]
    set up_limit [nr::spice::limit $limits trim_range_up min]
    set down_limit [nr::spice::limit $limits trim_range_down min]
    set step Inf
    set range Inf
    dict for {name parts} $corners {
        set trim [dict get $parts trim]
        set step [expr {min($step, ($step_limit - [dict get $trim step_max]) / $step_limit)}]
        set range [expr {min($range, ([dict get $trim range_up] - $up_limit) / $up_limit, \
            ([dict get $trim range_down] - $down_limit) / $down_limit)}]
    }
    return [list $step $range]
}

proc nr::sizing::array_balance {plan limits facts pair unit default height} {
    lassign [nr::sizing::array_corners $plan $limits $facts $pair $unit $height $default] corners
    lassign [nr::sizing::array_margins $corners $limits] step range
    return [expr {$step - $range}]
}

# Height where f(height), rising with the height, crosses zero, by bisection
proc nr::sizing::bisect {script low high} {
    set f_low [{*}$script $low]
    set f_high [{*}$script $high]
    if {$f_low > 0 || $f_high < 0} {
        return {}
    }
    for {set i 0} {$i < 40 && $high - $low > 0.001} {incr i} {
        set mid [expr {($low + $high) / 2}]
        if {[{*}$script $mid] < 0} {
            set low $mid
        } else {
            set high $mid
        }
    }
    return [expr {($low + $high) / 2}]
}

proc nr::sizing::step_margin_at {plan limits facts pair unit default height} {
    lassign [nr::sizing::array_corners $plan $limits $facts $pair $unit $height $default] corners
    return [lindex [nr::sizing::array_margins $corners $limits] 0]
}

proc nr::sizing::range_margin_at {plan limits facts pair unit default height} {
    lassign [nr::sizing::array_corners $plan $limits $facts $pair $unit $height $default] corners
    return [expr {-[lindex [nr::sizing::array_margins $corners $limits] 1]}]
}

# The centred C0 at one unit: the default code and C0 MIM height of the
# largest equal margin, the height drawn on the 5 nm grid, and the window
# of C0 (typical MIM) inside which both margins are positive
proc nr::sizing::centre {plan limits facts pair unit} {
    lassign [dict get $plan trim codes] first last
    lassign [dict get $plan trim heights] low high
    set best {}
    for {set default $first} {$default <= $last} {incr default} {
        set height [nr::sizing::bisect [list nr::sizing::array_balance $plan $limits $facts $pair $unit $default] \
            $low $high]
        if {$height eq ""} continue
        lassign [nr::sizing::array_corners $plan $limits $facts $pair $unit $height $default] corners
        set margin [tcl::mathfunc::min {*}[nr::sizing::array_margins $corners $limits]]
        if {$best eq "" || $margin > [dict get $best margin]} {
            set best [dict create default $default height $height margin $margin]
        }
    }
    if {$best eq ""} {
        error "sizing: no C0 MIM height from $low to $high um balances the step and range margins with $unit um units"
    }
    set default [dict get $best default]

    # the window, each edge where one margin reaches zero
    set step_edge [nr::sizing::bisect [list nr::sizing::step_margin_at $plan $limits $facts $pair $unit $default] $low $high]
    set range_edge [nr::sizing::bisect [list nr::sizing::range_margin_at $plan $limits $facts $pair $unit $default] $low $high]
    if {$step_edge eq "" || $range_edge eq ""} {
        set window 0.0
    } else {
        set window [expr {[nr::array::c0 $unit $range_edge 1.0] - [nr::array::c0 $unit $step_edge 1.0]}]
    }

    # drawn on the grid
    set height [expr {round([dict get $best height] * 200) / 200.0}]
    lassign [nr::sizing::array_corners $plan $limits $facts $pair $unit $height $default] corners icontrol
    lassign [nr::sizing::array_margins $corners $limits] step_margin range_margin
    set tt [dict get $corners tt]
    return [dict create unit_side $unit c0_height $height default $default \
        c0 [nr::array::c0 $unit $height 1.0] cu [nr::sizing::unit_capacitance $unit 1.0] \
        margin [expr {min($step_margin, $range_margin)}] step_margin $step_margin range_margin $range_margin \
        window $window window_edges [list $step_edge $range_edge] \
        icontrol $icontrol corner $corners cpar [dict get $tt cpar] \
        trim_ratio [nr::array::code_ratio [dict get $tt c0] [dict get $tt d] [dict get $tt extra]]]
}

# Round 1: the sizes that the previous table gave, and its model of the
# array as drawn now, at the current table's codes (fF)
proc nr::sizing::previous_round {plan limits facts devices pair tail} {
    set previous [dict get $plan array_previous]
    set current [dict get $plan array]
    set round [nr::sizing::capacitors [dict replace $plan array $previous] $limits $facts $devices $pair $tail]
    set model {}
    foreach corner [dict get $limits corners] {
        set name [dict get $corner name]
        set parts [nr::array::scaled $previous $name [nr::sizing::cap_scale $corner] \
            [dict get $current unit_side] [dict get $current c0_height]]
        foreach code [nr::array::table_codes [dict get $current bits]] {
            dict set model $name $code [expr {[nr::array::code_capacitance [dict get $parts c0] [dict get $parts d] $code] * 1e15}]
        }
    }
    return [dict create run [dict get $previous run] table_unit [dict get $previous unit_side] \
        table_height [dict get $previous c0_height] unit_side [dict get $round unit_side] \
        c0_height [dict get $round c0_height] c0 [dict get $round c0] default [dict get $round default] \
        icontrol [dict get $round icontrol] step_margin [dict get $round step_margin] \
        range_margin [dict get $round range_margin] model $model]
}

# Stage capacitance at a corner and code: the array and the node (F)
proc nr::sizing::stage_capacitance {capacitors corner code} {
    set parts [dict get $capacitors corner $corner]
    return [expr {[nr::array::code_capacitance [dict get $parts c0] [dict get $parts d] $code] + [dict get $parts cpar]}]
}

# The MIM part of the stage capacitance at a code: C0 and the units that are on
proc nr::sizing::mim_part {capacitors scale code} {
    set unit [dict get $capacitors unit_side]
    set units 0
    for {set bit 0} {$code >> $bit} {incr bit} {
        if {$code >> $bit & 1} {
            incr units [expr {1 << $bit}]
        }
    }
    return [expr {[nr::array::c0 $unit [dict get $capacitors c0_height] $scale] \
        + $units * [nr::sizing::unit_capacitance $unit $scale]}]
}
# Headroom with M1 carrying the whole tail current, its drain at the peak
proc nr::sizing::headroom {pair_fit pair_ratio tail_fit tail_ratio vdd vref1 itail peak temp} {
    set vgb [expr {$vdd - $vref1}]
    set source [expr {$vdd - [nr::ekv::vsb $pair_fit $vgb $itail $pair_ratio $temp]}]
    set balance [expr {$vdd - [nr::ekv::vsb $pair_fit $vgb [expr {$itail / 2}] $pair_ratio $temp]}]
    set tail_vsd [expr {$vdd - $source}]
    set m1_vsd [expr {$source - $peak}]
    return [dict create itail $itail source $source source_balance $balance \
        tail_vsd $tail_vsd tail_vdsat [nr::ekv::vdsat $tail_fit $itail $tail_ratio $temp] \
        m1_vsd $m1_vsd m1_vdsat [nr::ekv::vdsat $pair_fit $itail $pair_ratio $temp] peak $peak]
}

proc nr::sizing::ratio {device} {
    return [expr {double([dict get $device w]) / [dict get $device l]}]
}

# Headroom at every corner for one pair and tail unit, at the largest tail
# current of the linearity range with the plan's allowance on eq. (23)
proc nr::sizing::headrooms {plan limits facts devices pair tail} {
    return [nr::sizing::headroom_rows $plan $limits $facts $devices $pair $tail \
        [nr::sizing::capacitors $plan $limits $facts $devices $pair $tail]]
}

# scale multiplies the stage capacitance, and so the current, of each corner
proc nr::sizing::headroom_rows {plan limits facts devices pair tail capacitors {scale 1.0}} {
    set string [dict get $plan string]
    set r [expr {double([dict get $string vref2_units]) / [dict get $string vref1_units]}]
    set high [dict get $plan frequency_high]
    set stop [dict get [nr::sizing::timing [expr {1.0 / $high}] $r [dict get $plan release_delay]] stop]

    set rows {}
    foreach corner [dict get $limits corners] {
        set name [dict get $corner name]
        set vdd [dict get $corner vdd]
        set vref1 [nr::sizing::vref1 $plan $vdd]
        set cstage [expr {$scale * [nr::sizing::stage_capacitance $capacitors $name [dict get $capacitors default]]}]
        set itail [expr {[nr::sizing::icontrol $high $vref1 [dict get $plan stages] $cstage] / 2 * (1 + [dict get $plan current_allowance])}]
        set peak [expr {$vref1 + $itail / $cstage * $stop}]
        dict set rows $name [nr::sizing::headroom \
            [dict get $facts $name fits $pair] [nr::sizing::ratio [dict get $devices $pair]] \
            [dict get $facts $name fits $tail] [nr::sizing::ratio [dict get $devices $tail]] \
            $vdd $vref1 $itail $peak [dict get $corner temp]]
    }
    return $rows
}

proc nr::sizing::headroom_margin {rows} {
    set margin Inf
    dict for {name row} $rows {
        dict with row {
            set margin [expr {min($margin, $tail_vsd - $tail_vdsat, $m1_vsd - $m1_vdsat)}]
        }
    }
    return $margin
}

# The pair and tail unit of least gate area that leave headroom at every
# corner, or the one with the most headroom when none does
proc nr::sizing::choose {plan limits facts devices} {
    set candidates {}
    foreach pair [dict get $plan pair_cells] {
        foreach tail [dict get $plan tail_cells] {
            set pair_device [dict get $devices $pair]
            set tail_device [dict get $devices $tail]
            set area [expr {2 * [dict get $pair_device w] * [dict get $pair_device l] \
                + [dict get $tail_device w] * [dict get $tail_device l]}]
            set margin [nr::sizing::headroom_margin [nr::sizing::headrooms $plan $limits $facts $devices $pair $tail]]
            lappend candidates [list $pair $tail $area $margin]
        }
    }
    return [nr::sizing::pick $candidates]
}

# From {pair tail area margin} candidates: the least area with a margin of
# zero or more, else the greatest margin
proc nr::sizing::pick {candidates} {
    if {[llength $candidates] == 0} {
        error "sizing: no pair and tail candidates"
    }
    set best {}
    foreach candidate $candidates {
        if {[lindex $candidate 3] < 0} continue
        if {$best eq "" || [lindex $candidate 2] < [lindex $best 2]} {
            set best $candidate
        }
    }
    if {$best ne ""} {
        return $best
    }
    set best [lindex $candidates 0]
    foreach candidate [lrange $candidates 1 end] {
        if {[lindex $candidate 3] > [lindex $best 3]} {
            set best $candidate
        }
    }
    return $best
}

# Discharge window, release lead, and ramp after each VREF1 crossing
proc nr::sizing::timing {period r release} {
    return [dict create window [expr {$period / 4}] lead [expr {(1 - $r) * $period / 4}] \
        stop [expr {$r * $period / 4 + $release}]]
}

# Eq. (10), and the release and stop conditions on r (review R3)
proc nr::sizing::timing_checks {where tswitch period r release} {
    set timing [nr::sizing::timing $period $r $release]
    return [list \
        [nr::sizing::check "Tswitch against T/4 (eq. 10), $where" $tswitch max [dict get $timing window] s] \
        [nr::sizing::check "Tswitch/2 + release delay against the release lead, $where" \
            [expr {$tswitch / 2 + $release}] max [dict get $timing lead] s] \
        [nr::sizing::check "Tswitch/2 against the ramp after VREF1, $where" \
            [expr {$tswitch / 2}] max [dict get $timing stop] s]]
}

# M3 settles to 5 RC within a third of the discharge window (review R7)
proc nr::sizing::switch_check {where rc window} {
    return [nr::sizing::check "5 RC of M3 against a third of the window, $where" \
        [expr {5 * $rc}] max [expr {$window / 3}] s]
}

proc nr::sizing::headroom_checks {where headroom} {
    set label [format %.1f [expr {[dict get $headroom itail] * 1e6}]]
    return [list \
        [nr::sizing::check "tail headroom at $label uA, $where" [dict get $headroom tail_vsd] min [dict get $headroom tail_vdsat] V] \
        [nr::sizing::check "M1 headroom at the peak, $label uA, $where" [dict get $headroom m1_vsd] min [dict get $headroom m1_vdsat] V]]
}

proc nr::sizing::trim_checks {where figures limits} {
    set carry [dict get $figures carry_code]
    return [list \
        [nr::sizing::check "trim range up, $where" [dict get $figures range_up] min [dict get $limits range_up] %] \
        [nr::sizing::check "trim range down, $where" [dict get $figures range_down] min [dict get $limits range_down] %] \
        [nr::sizing::check "largest trim step, $where" [dict get $figures step_max] max [dict get $limits step] %] \
        [nr::sizing::check "trim step at the $carry to [expr {$carry + 1}] carry, $where" \
            [dict get $figures carry_step] max [dict get $limits step] %]]
}

# Eq. (23) as a period, with Icontrol = 2 Irail
proc nr::sizing::period {vref1 stages stage_capacitance irail} {
    return [expr {1.0 / [nr::sizing::frequency [expr {2.0 * $irail}] $vref1 $stages $stage_capacitance]}]
}

# Current at a voltage, linear between the drain points
proc nr::sizing::interpolate {drains currents voltage} {
    nr::sizing::check_curve $drains $currents
    if {$voltage < [lindex $drains 0] || $voltage > [lindex $drains end]} {
        error "sizing: $voltage V lies outside the characterised drain points [lindex $drains 0] to [lindex $drains end] V"
    }
    foreach low [lrange $drains 0 end-1] high [lrange $drains 1 end] \
            from [lrange $currents 0 end-1] to [lrange $currents 1 end] {
        if {$voltage <= $high} {
            return [expr {$from + ($to - $from) * ($voltage - $low) / ($high - $low)}]
        }
    }
}

proc nr::sizing::check_curve {drains currents} {
    if {[llength $drains] < 2 || [llength $drains] != [llength $currents]} {
        error "sizing: [llength $currents] currents at [llength $drains] drain points"
    }
    foreach low [lrange $drains 0 end-1] high [lrange $drains 1 end] {
        if {$high <= $low} {
            error "sizing: the drain points $drains do not rise"
        }
    }
    foreach current $currents {
        if {![string is double -strict $current] || $current <= 0} {
            error "sizing: watchdog current '$current' is not positive"
        }
    }
}

# Integral of dV/I from 0 to vm, exact for I linear between the drain
# points, so Cwd times it is the time the watchdog takes to reach vm
proc nr::sizing::charge_time {drains currents vm} {
    nr::sizing::check_curve $drains $currents
    if {$vm <= 0 || [lindex $drains 0] > 0 || $vm > [lindex $drains end]} {
        error "sizing: the drain points [lindex $drains 0] to [lindex $drains end] V do not cover 0 to Vm = $vm V"
    }
    set total 0.0
    foreach low [lrange $drains 0 end-1] high [lrange $drains 1 end] {
        set bottom [expr {max($low, 0.0)}]
        set top [expr {min($high, $vm)}]
        if {$top <= $bottom} continue
        set from [nr::sizing::interpolate $drains $currents $bottom]
        set to [nr::sizing::interpolate $drains $currents $top]

        # the logarithm loses its digits as the current flattens
        if {abs($to - $from) < 1e-6 * $from} {
            set total [expr {$total + 2 * ($top - $bottom) / ($from + $to)}]
        } else {
            set total [expr {$total + ($top - $bottom) / ($to - $from) * log($to / $from)}]
        }
    }
    return $total
}

# Whole capacitor units that bring the timeout nearest the target
proc nr::sizing::watchdog_units {periods period charge_time cu} {
    set units [expr {round($periods * $period / ($charge_time * $cu))}]
    if {$units < 1} {
        error "sizing: the watchdog timeout of $periods periods needs $units capacitor units"
    }
    return $units
}

proc nr::sizing::watchdog_checks {where timeout period low high} {
    set periods [expr {$timeout / $period}]
    return [list \
        [dict merge [nr::sizing::check "watchdog timeout in periods, $where" $periods min $low periods] [list where $where]] \
        [dict merge [nr::sizing::check "watchdog timeout in periods, $where" $periods max $high periods] [list where $where]]]
}

proc nr::sizing::code63_check {where timeout period} {
    return [dict merge [nr::sizing::check "watchdog timeout at the typical MIM against the code 63 period, $where" \
        $timeout min $period s] [list where $where]]
}

# Watchdog capacitor units, and its timeout against the period at every
# corner and current point. The periods use the rail current of the
# characterisation, not the trimmed one, so the ratio is what counts.
proc nr::sizing::watchdog {plan limits facts capacitors pair tail} {
    set watchdog [dict get $plan watchdog]
    set stages [dict get $plan stages]
    set default [dict get $capacitors default]
    set top [expr {(1 << [dict get $plan trim bits]) - 1}]
    set side [dict get $capacitors unit_side]
    set allowance [dict get $watchdog mim_allowance]

    # units at tt and 10 MHz
    set tt [lindex [dict get $limits corners] 0]
    set fact [dict get $facts [dict get $tt name] watchdog]
    set scale [nr::sizing::cap_scale $tt]
    set cstage [nr::sizing::stage_capacitance $capacitors [dict get $tt name] $default]
    set period [nr::sizing::period [nr::sizing::vref1 $plan [dict get $tt vdd]] $stages $cstage [dict get $fact rails 10]]
    set charge [nr::sizing::charge_time [dict get $fact drains] [dict get $fact currents $pair $tail 10] [dict get $fact vm]]
    set units [nr::sizing::watchdog_units [dict get $watchdog periods] $period $charge \
        [nr::sizing::unit_capacitance $side $scale]]

    set rows {}
    set bounds {}
    set outlasts {}
    foreach corner [dict get $limits corners] {
        set name [dict get $corner name]
        set fact [dict get $facts $name watchdog]
        set scale [nr::sizing::cap_scale $corner]
        set vref1 [nr::sizing::vref1 $plan [dict get $corner vdd]]
        set drains [dict get $fact drains]
        set vm [dict get $fact vm]
        set cwd [expr {$units * [nr::sizing::unit_capacitance $side $scale]}]
        set cwd_typical [expr {$units * [nr::sizing::unit_capacitance $side 1.0]}]
        set cstage [nr::sizing::stage_capacitance $capacitors $name $default]
        set cstage_top [expr {[nr::sizing::stage_capacitance $capacitors $name $top] \
            + ($allowance - 1) * [nr::sizing::mim_part $capacitors $scale $top]}]
        set row [dict create vm $vm cwd $cwd cwd_typical $cwd_typical cstage_top $cstage_top]

        foreach label {5 10 15} {
            set irail [dict get $fact rails $label]
            set currents [dict get $fact currents $pair $tail $label]
            set charge [nr::sizing::charge_time $drains $currents $vm]
            set timeout [expr {$cwd * $charge}]
            set period [nr::sizing::period $vref1 $stages $cstage $irail]
            set timeout_typical [expr {$cwd_typical * $charge}]
            set period_top [nr::sizing::period $vref1 $stages $cstage_top $irail]
            dict set row at$label [dict create irail $irail \
                mid_current [nr::sizing::interpolate $drains $currents [expr {$vm / 2}]] \
                timeout $timeout period $period periods [expr {$timeout / $period}] \
                timeout_typical $timeout_typical period_top $period_top]
            lappend bounds {*}[nr::sizing::watchdog_checks "$name, $label MHz" $timeout $period \
                [dict get $watchdog periods_min] [dict get $watchdog periods_max]]
            lappend outlasts [nr::sizing::code63_check "$name, $label MHz" $timeout_typical $period_top]
        }
        dict set rows $name $row
    }
    return [dict create w [dict get $watchdog w] l [dict get $watchdog l] units $units corner $rows \
        checks [concat $bounds $outlasts] worst_bounds [nr::sizing::worst $bounds] worst_code63 [nr::sizing::worst $outlasts]]
}

proc nr::sizing::size {plan limits facts devices} {
    set corners [dict get $limits corners]
    set stages [dict get $plan stages]
    set tt [lindex $corners 0]
    if {[dict get $tt name] ne "tt"} {
        error "sizing: the first locked corner is [dict get $tt name], not tt"
    }
    set vdd [dict get $tt vdd]
    set string [dict get $plan string]
    set units [dict get $string units]
    set vref1 [nr::sizing::vref1 $plan $vdd]
    set vref2 [expr {$vdd * [dict get $string vref2_units] / $units}]
    set r [expr {$vref2 / $vref1}]
    set checks {}
    set table {}

    # pair and tail unit
    lassign [nr::sizing::choose $plan $limits $facts $devices] pair tail
    set pair_ratio [nr::sizing::ratio [dict get $devices $pair]]
    set headrooms [nr::sizing::headrooms $plan $limits $facts $devices $pair $tail]
    set pair_device [dict get $devices $pair]
    set tail_device [dict get $devices $tail]
    set reference [dict get $plan reference_units]
    set replica [dict get $plan replica_units]
    dict set table devices [dict create pair $pair tail $tail \
        pair_device $pair_device tail_device $tail_device \
        reference_units $reference replica_units $replica \
        reference_device [dict create w [expr {$reference * [dict get $tail_device w]}] \
            l [dict get $tail_device l] nf [expr {$reference * [dict get $tail_device nf]}]] \
        replica_device [dict create w [expr {$replica * [dict get $pair_device w]}] \
            l [dict get $pair_device l] nf [expr {$replica * [dict get $pair_device nf]}]]]

    # VREF string
    set unit_resistance [dict get $facts tt unit_resistance]
    set string_current [expr {$vdd / ($units * $unit_resistance)}]
    set below [dict get $string vref1_units]
    set tap_resistance [expr {$unit_resistance * $below * ($units - $below) / $units}]
    dict set table string [dict create vref1 $vref1 vref2 $vref2 r $r \
        width [dict get $string width] unit_length [dict get $facts unit_length] \
        unit_resistance $unit_resistance current $string_current tap_resistance $tap_resistance]

    # capacitors
    set frequency [dict get $plan frequency]
    set trim [dict get $plan trim]
    set bits [dict get $trim bits]
    set capacitors [nr::sizing::capacitors $plan $limits $facts $devices $pair $tail]
    set default [dict get $capacitors default]
    set icontrol [dict get $capacitors icontrol]
    dict set capacitors cstage [nr::sizing::stage_capacitance $capacitors tt $default]
    dict set capacitors f_eq23 [nr::sizing::frequency $icontrol $vref1 $stages [dict get $capacitors cstage]]
    dict set table capacitor $capacitors
    dict set table icontrol $icontrol
    if {[dict exists $plan array_previous]} {
        dict set table previous [nr::sizing::previous_round $plan $limits $facts $devices $pair $tail]
    }

    # watchdog capacitor and timeout
    set watchdog [nr::sizing::watchdog $plan $limits $facts $capacitors $pair $tail]
    dict set table watchdog $watchdog

    # discharge switch length for its on-resistance at the sizing corner
    set switch [dict get $plan switch]
    set at [dict get $facts [dict get $switch corner]]
    set short [dict get $switch l_short]
    set long [dict get $switch l_long]
    set slope [expr {([dict get $at switch_long] - [dict get $at switch_short]) / ($long - $short)}]
    set switch_length [expr {$short + ([dict get $switch ron] - [dict get $at switch_short]) / $slope}]
    set switch_length [expr {round($switch_length * 100) / 100.0}]
    if {$switch_length < $short || $switch_length > $long} {
        error "sizing: a [dict get $switch ron] Ohm switch needs L = $switch_length um, outside the characterised $short to $long um"
    }
    dict set table switch [dict create w [dict get $switch w] l $switch_length nf 1]

    set release [dict get $plan release_delay]
    set low [dict get $plan frequency_low]
    set high [dict get $plan frequency_high]
    set trim_limits [dict create \
        range_up [nr::spice::limit $limits trim_range_up min] \
        range_down [nr::spice::limit $limits trim_range_down min] \
        step [nr::spice::limit $limits trim_step max]]

    foreach corner $corners {
        set name [dict get $corner name]
        set temp [dict get $corner temp]
        set scale [nr::sizing::cap_scale $corner]
        set corner_vref1 [nr::sizing::vref1 $plan [dict get $corner vdd]]
        set fact [dict get $facts $name]
        set pair_fit [dict get $fact fits $pair]
        set cpar [dict get $fact nodes $pair]
        set cu [nr::sizing::unit_capacitance [dict get $capacitors unit_side] $scale]
        set cstage [nr::sizing::stage_capacitance $capacitors $name $default]
        set fixed_time [dict get $plan fixed_time $name]
        set corner_vdd [dict get $corner vdd]
        set row [dict create vdd $corner_vdd vref1 $corner_vref1 \
            vref2 [expr {$corner_vdd * [dict get $string vref2_units] / $units}] \
            string_current [expr {$corner_vdd / ($units * [dict get $fact unit_resistance])}] \
            cu $cu cpar $cpar cstage $cstage fixed_time $fixed_time \
            c0 [nr::sizing::stage_capacitance $capacitors $name 0] \
            f_nominal [expr {1.0 / (1.0 / [nr::sizing::frequency $icontrol $corner_vref1 $stages $cstage] + $fixed_time)}] \
            cstage_top [nr::sizing::stage_capacitance $capacitors $name [expr {(1 << $bits) - 1}]]]

        # trim at this corner, from the array's table
        set figures [dict get $capacitors corner $name trim]
        dict set row trim $figures
        lappend checks {*}[nr::sizing::trim_checks $name $figures $trim_limits]

        # switch on-resistance at this corner, interpolated in L
        set ron [expr {[dict get $fact switch_short] + ($switch_length - $short) \
            * ([dict get $fact switch_long] - [dict get $fact switch_short]) / ($long - $short)}]
        dict set row ron $ron

        foreach {label f} [list 5 $low 10 $frequency 15 $high] {
            set period [expr {1.0 / $f}]
            set current [expr {[nr::sizing::icontrol $f $corner_vref1 $stages $cstage] / (1 - $f * $fixed_time)}]
            set itail [expr {$current / 2}]

            # eq. (14): gm0 is dI(M1)/dVdiff at balance, half the gm of one device
            set gm0 [expr {[nr::ekv::gm $pair_fit [expr {$itail / 2}] $pair_ratio $temp] / 2}]
            set tswitch [expr {$cstage / $gm0}]
            set timing [nr::sizing::timing $period $r $release]
            set vgb [expr {$corner_vdd - $corner_vref1}]
            dict set row at$label [dict merge $timing [dict create \
                icontrol $current itail $itail gm0 $gm0 tswitch $tswitch \
                source [expr {$corner_vdd - [nr::ekv::vsb $pair_fit $vgb $itail $pair_ratio $temp]}] \
                balance [expr {$corner_vdd - [nr::ekv::vsb $pair_fit $vgb [expr {$itail / 2}] $pair_ratio $temp]}] \
                rc [expr {$ron * $cstage}] \
                peak [expr {$corner_vref1 + $itail / $cstage * [dict get $timing stop]}] \
                delay_min [expr {max(0.0, $tswitch / 2 - $r * $period / 4)}] \
                delay_max [expr {[dict get $timing lead] - $tswitch / 2}]]]

            lappend checks {*}[nr::sizing::timing_checks "$name, $label MHz" $tswitch $period $r $release]
        }

        # M3 settles in a third of the 15 MHz window
        set at15 [dict get $row at15]
        lappend checks [nr::sizing::switch_check "$name, 15 MHz" [dict get $at15 rc] [dict get $at15 window]]

        set headroom [dict get $headrooms $name]
        dict set row headroom $headroom
        lappend checks {*}[nr::sizing::headroom_checks $name $headroom]

        dict set table corner $name $row
    }

    # Icontrol range from 5 to 15 MHz over the corners
    set range_low Inf
    set range_high 0
    dict for {name row} [dict get $table corner] {
        set range_low [expr {min($range_low, [dict get $row at5 icontrol])}]
        set range_high [expr {max($range_high, [dict get $row at15 icontrol])}]
    }
    dict set table icontrol_range [list $range_low $range_high]

    # supply current at 10 MHz, typical corner
    set supply [dict create \
        reference $icontrol \
        tails [expr {$stages * $icontrol / 2}] \
        comparators [expr {$stages * [dict get $plan comparator_current]}] \
        string $string_current \
        logic [dict get $plan logic_current] \
        load [expr {[dict get $plan load] * $vdd * $frequency}] \
        chain [dict get $plan chain_current]]
    set total [tcl::mathop::+ {*}[dict values $supply]]
    dict set supply total $total
    dict set table supply $supply
    lappend checks [nr::sizing::check "supply current at 10 MHz, tt" $total max \
        [expr {[nr::spice::limit $limits supply_current max] * 1e-6}] A]

    dict set table jitter [nr::sizing::jitter $plan $table [dict get $facts tt] [dict get $tt temp]]
    if {[dict get $table jitter vref1_corner] > 0.1 / (2 * [dict get $table corner tt at10 tswitch])} {
        error "sizing: the VREF1 decoupling corner is not far below 1/(2 Tswitch), so the kT/C estimate does not hold"
    }
    dict set table stretch [list [nr::sizing::check "period jitter at 10 MHz, tt" \
        [dict get $table jitter total] max [nr::spice::limit $limits jitter max] ppm]]
    dict set table checks [concat $checks [dict get $watchdog checks]]
    return $table
}

# Jitter terms at 10 MHz and the typical corner, in ppm of the period
proc nr::sizing::jitter {plan table fact temp} {
    set kt [expr {$nr::ekv::boltzmann * ($temp + 273.15)}]
    set stages [dict get $plan stages]
    set frequency [dict get $plan frequency]
    set vref1 [dict get $table string vref1]
    set at10 [dict get $table corner tt at10]
    set itail [dict get $at10 itail]
    set tswitch [dict get $at10 tswitch]
    set gm0 [dict get $at10 gm0]
    set devices [dict get $table devices]
    set pair_ratio [nr::sizing::ratio [dict get $devices pair_device]]
    set tail_ratio [nr::sizing::ratio [dict get $devices tail_device]]
    set pair_fit [dict get $fact fits [dict get $devices pair]]
    set tail_fit [dict get $fact fits [dict get $devices tail]]

    # eq. (19): both pair devices, 4kT gamma / gm each, with gm = 2 gm0
    set pair_gamma [nr::ekv::gamma $pair_fit [expr {$itail / 2}] $pair_ratio]
    set pair_noise [expr {2 * 4 * $kt * $pair_gamma / (2 * $gm0)}]
    set pair_ppm [expr {1e6 * sqrt($pair_noise / 2 / $stages / $tswitch) / $vref1}]

    # VREF1 tap noise filtered by its decoupling, far below 1/(2 Tswitch), so
    # the whole kT/C reaches every stage alike. Eq. (20) gives the unfiltered bound.
    set decoupling [dict get $plan string decoupling]
    set tap [dict get $table string tap_resistance]
    set corner [expr {1.0 / (2 * acos(-1) * $tap * $decoupling)}]
    set vref1_ppm [expr {1e6 * sqrt($kt / $decoupling) / $vref1}]
    set bound_ppm [expr {1e6 * sqrt(4 * $kt * $tap * $frequency / 2) / $vref1}]

    # eq. (22): the tail, and the reference's noise mirrored down by its units
    set tail_gm [nr::ekv::gm $tail_fit $itail $tail_ratio $temp]
    set tail_gamma [nr::ekv::gamma $tail_fit $itail $tail_ratio]
    set units [dict get $plan reference_units]
    set current_noise [expr {4 * $kt * $tail_gamma * $tail_gm * (1 + 1.0 / $units)}]
    set current_ppm [expr {1e6 * sqrt($current_noise * $frequency / 2) / $itail}]

    return [dict create pair $pair_ppm vref1 $vref1_ppm vref1_bound $bound_ppm vref1_corner $corner \
        current $current_ppm total [expr {sqrt($pair_ppm ** 2 + $vref1_ppm ** 2 + $current_ppm ** 2)}] \
        pair_gamma $pair_gamma tail_gamma $tail_gamma tail_gm $tail_gm]
}
