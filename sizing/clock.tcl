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

# Stage capacitor at the default code from eq. (23), with C0 in whole units.
# The node's own capacitance counts in C0 + Cpar, so x is met on the sum.
proc nr::sizing::capacitors {plan vref1 cpar} {
    set trim [dict get $plan trim]
    set default [dict get $trim default]
    set ctot [expr {[dict get $plan icontrol] / (2.0 * $vref1 * [dict get $plan frequency])}]
    set cstage [expr {$ctot / [dict get $plan stages]}]
    set base [expr {$cstage / (1 + $default * [dict get $trim x])}]
    set side [nr::sizing::unit_side [expr {[dict get $trim x] * $base}]]
    set cu [nr::sizing::unit_capacitance $side 1.0]
    set c0_units [expr {round(($cstage - $cpar) / $cu) - $default}]
    set c0 [expr {$c0_units * $cu}]
    return [dict create ctot $ctot cstage $cstage cpar $cpar unit_side $side cu $cu \
        c0_units $c0_units c0 $c0 x [expr {$cu / $c0}] x_effective [expr {$cu / ($c0 + $cpar)}]]
}

# Stage capacitance at a corner and code
proc nr::sizing::stage_capacitance {capacitors scale cpar code} {
    set cu [nr::sizing::unit_capacitance [dict get $capacitors unit_side] $scale]
    return [expr {([dict get $capacitors c0_units] + $code) * $cu + $cpar}]
}

# Trim figures at one MIM corner, from f proportional to 1/(C0 + Cpar + k Cu)
proc nr::sizing::trim {c0 cu cpar bits default} {
    set top [expr {(1 << $bits) - 1}]
    set base [expr {$c0 + $cpar}]
    set f_default [expr {1.0 / ($base + $default * $cu)}]
    set range_up [expr {100.0 * ((1.0 / $base) / $f_default - 1)}]
    set range_down [expr {100.0 * (1 - (1.0 / ($base + $top * $cu)) / $f_default)}]

    # step from k to k+1 over the lower frequency, f(k+1)
    set step_max 0.0
    for {set code 0} {$code < $top} {incr code} {
        set step [expr {100.0 * $cu / ($base + $code * $cu)}]
        set step_max [expr {max($step_max, $step)}]
    }
    set carry [expr {(1 << ($bits - 1)) - 1}]
    set carry_step [expr {100.0 * $cu / ($base + $carry * $cu)}]
    return [dict create range_up $range_up range_down $range_down step_max $step_max \
        carry_step $carry_step carry_code $carry]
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
    set string [dict get $plan string]
    set r [expr {double([dict get $string vref2_units]) / [dict get $string vref1_units]}]
    set high [dict get $plan frequency_high]
    set stop [dict get [nr::sizing::timing [expr {1.0 / $high}] $r [dict get $plan release_delay]] stop]
    set tt_vref1 [nr::sizing::vref1 $plan [dict get [lindex [dict get $limits corners] 0] vdd]]
    set capacitors [nr::sizing::capacitors $plan $tt_vref1 [dict get $facts tt nodes $pair]]

    set rows {}
    foreach corner [dict get $limits corners] {
        set name [dict get $corner name]
        set vdd [dict get $corner vdd]
        set vref1 [nr::sizing::vref1 $plan $vdd]
        set cpar [dict get $facts $name nodes $pair]
        set cstage [nr::sizing::stage_capacitance $capacitors [nr::sizing::cap_scale $corner] $cpar [dict get $plan trim default]]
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
    set default [dict get $plan trim default]
    set top [expr {(1 << [dict get $plan trim bits]) - 1}]
    set side [dict get $capacitors unit_side]
    set allowance [dict get $watchdog mim_allowance]

    # units at tt and 10 MHz
    set tt [lindex [dict get $limits corners] 0]
    set fact [dict get $facts [dict get $tt name] watchdog]
    set scale [nr::sizing::cap_scale $tt]
    set cstage [nr::sizing::stage_capacitance $capacitors $scale [dict get $facts [dict get $tt name] nodes $pair] $default]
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
        set cpar [dict get $facts $name nodes $pair]
        set vref1 [nr::sizing::vref1 $plan [dict get $corner vdd]]
        set drains [dict get $fact drains]
        set vm [dict get $fact vm]
        set cwd [expr {$units * [nr::sizing::unit_capacitance $side $scale]}]
        set cwd_typical [expr {$units * [nr::sizing::unit_capacitance $side 1.0]}]
        set cstage [nr::sizing::stage_capacitance $capacitors $scale $cpar $default]
        set cstage_top [nr::sizing::stage_capacitance $capacitors [expr {$scale * $allowance}] $cpar $top]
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
    set icontrol [dict get $plan icontrol]
    set trim [dict get $plan trim]
    set default [dict get $trim default]
    set bits [dict get $trim bits]
    set capacitors [nr::sizing::capacitors $plan $vref1 [dict get $facts tt nodes $pair]]
    dict set capacitors f_default [nr::sizing::frequency $icontrol $vref1 $stages \
        [nr::sizing::stage_capacitance $capacitors 1.0 [dict get $capacitors cpar] $default]]
    dict set table capacitor $capacitors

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
        set cstage [nr::sizing::stage_capacitance $capacitors $scale $cpar $default]
        set corner_vdd [dict get $corner vdd]
        set row [dict create vdd $corner_vdd vref1 $corner_vref1 \
            vref2 [expr {$corner_vdd * [dict get $string vref2_units] / $units}] \
            string_current [expr {$corner_vdd / ($units * [dict get $fact unit_resistance])}] \
            cu $cu cpar $cpar cstage $cstage \
            f_nominal [nr::sizing::frequency $icontrol $corner_vref1 $stages $cstage] \
            cstage_top [nr::sizing::stage_capacitance $capacitors $scale $cpar [expr {(1 << $bits) - 1}]]]

        # trim at this MIM corner
        set figures [nr::sizing::trim [expr {[dict get $capacitors c0_units] * $cu}] $cu $cpar $bits $default]
        dict set row trim $figures
        lappend checks {*}[nr::sizing::trim_checks $name $figures $trim_limits]

        # switch on-resistance at this corner, interpolated in L
        set ron [expr {[dict get $fact switch_short] + ($switch_length - $short) \
            * ([dict get $fact switch_long] - [dict get $fact switch_short]) / ($long - $short)}]
        dict set row ron $ron

        foreach {label f} [list 5 $low 10 $frequency 15 $high] {
            set period [expr {1.0 / $f}]
            set current [nr::sizing::icontrol $f $corner_vref1 $stages $cstage]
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
