# Sizing: limits reader, ngspice figures, EKV model and fit, checks and picks

set cases $::nr_root/tests/cases

# locked limits
test sizing_reads_locked_corners {
    set limits [nr::spice::read_limits $::nr_root/signoff/clock.limits.toml]
    set names {}
    foreach corner [dict get $limits corners] {
        lappend names [dict get $corner name]
    }
    expect_equal {tt ss_cold ff_hot} $names "corners"
    expect_equal 1.2 [nr::spice::limit $limits trim_step max] "trim step limit"
    expect_equal 20 [nr::spice::limit $limits trim_range_up min] "trim range limit"
    expect_equal tt [nr::spice::limit $limits supply_current corners] "supply current corners"
}

test sizing_refuses_bad_limits [list apply {{cases} {
    expect_error "*cannot read*" {nr::spice::read_limits $cases/no_such_file.toml}
    expect_error "*line 7 is not key = value*" {nr::spice::read_limits $cases/limits_garbled.toml}
    expect_error "*has no \\\[\\\[corner\\\]\\\]*" {nr::spice::read_limits $cases/limits_no_corner.toml}
    expect_error "*a corner*has no vdd*" {nr::spice::read_limits $cases/limits_corner_without_vdd.toml}
    expect_error "*not a string, number, boolean or list: tt*" {nr::spice::read_limits $cases/limits_bad_value.toml}
    set limits [nr::spice::read_limits $::nr_root/signoff/clock.limits.toml]
    expect_error "*no row named nokit_row*" {nr::spice::limit $limits nokit_row max}
    expect_error "*row trim_step has no min*" {nr::spice::limit $limits trim_step min}
}} $cases]

# ngspice output
proc read_case {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

set stage_names {vref1 vref2 string_current ron tail_5 tail_10 tail_15 tail_headroom
    source_5 source_10 source_15 source_headroom tail_vsd_headroom balance_5 balance_10 balance_15
    gm0_5 gm0_10 gm0_15}

test sizing_reads_ngspice_figures [list apply {{cases names} {
    set figures [nr::spice::figures [read_case $cases/ngspice_stage_op.out] $names good]
    expect_equal 19 [dict size $figures] "figures"
    expect_equal 612.4731 [dict get $figures ron] "ron"
    expect_equal 0.0001067492 [dict get $figures gm0_10] "gm0_10"
}} $cases $stage_names]

# a singular first step that gmin stepping mends
test sizing_reads_mended_operating_point [list apply {{cases names} {
    set figures [nr::spice::figures [read_case $cases/ngspice_singular.out] $names singular]
    expect_equal 612.4731 [dict get $figures ron] "ron"
}} $cases $stage_names]

test sizing_refuses_bad_ngspice_output [list apply {{cases names} {
    expect_error "*does not print gm0_10*" {nr::spice::figures [read_case $cases/ngspice_missing.out] $names missing}
    expect_error "*source_10 = 8.77x312e-01, which is not a finite number*" {nr::spice::figures [read_case $cases/ngspice_garbled.out] $names garbled}
    expect_error "*ron = nan*" {nr::spice::figures [read_case $cases/ngspice_nan.out] $names nan}
    expect_error "*prints tail_10 twice*" {nr::spice::figures [read_case $cases/ngspice_twice.out] $names twice}
    expect_error "*Dynamic gmin stepping failed*" {nr::spice::figures [read_case $cases/ngspice_no_op.out] $names no_op}
    expect_error "*Error: no such vector*" {nr::spice::figures [read_case $cases/ngspice_error.out] $names error}
    expect_error "*does not print vref1*" {nr::spice::figures [read_case $cases/ngspice_empty.out] $names empty}
}} $cases $stage_names]

test sizing_fails_without_ngspice {
    set saved $::env(PATH)
    array unset ::auto_execs ngspice
    set ::env(PATH) /nonexistent
    set status [catch {nr::spice::run [file join $::nr_root build tests no_ngspice] \
        $::nr_root/sizing/stage_op.sp {} {vref1}} message]
    set ::env(PATH) $saved
    array unset ::auto_execs ngspice
    if {!$status || ![string match "*ngspice: not found*" $message]} {
        error "expected 'ngspice: not found', got status $status: $message"
    }
}

test sizing_fails_on_missing_deck {
    expect_error "*no_such_deck.sp*" {
        nr::spice::run [file join $::nr_root build tests no_deck] $::nr_root/sizing/no_such_deck.sp {} {vref1}
    }
}

# EKV model
set ekv_params {vt0 0.35 n 1.2 is 1.5e-7}

test sizing_ekv_inverse_pairs [list apply {{params} {
    # vgb and vsb are each other's inverse
    set vsb [nr::ekv::vsb $params 0.8 20e-6 64 27]
    set vgb [nr::ekv::vgb $params $vsb 20e-6 64 27]
    if {abs($vgb - 0.8) > 1e-9} {
        error "vgb comes back as $vgb, not 0.8"
    }
}} $ekv_params]

# gm in weak inversion tends to Id/(n Ut), and by hand at IC = 1
test sizing_ekv_gm_by_hand [list apply {{params} {
    set ut [nr::ekv::thermal_voltage 27]
    expect_equal 0.02586 [format %.5f $ut] "Ut at 27 C"
    set weak [nr::ekv::gm $params 1e-12 64 27]
    set limit [expr {1e-12 / (1.2 * $ut)}]
    if {abs($weak / $limit - 1) > 1e-3} {
        error "weak-inversion gm $weak is not Id/(n Ut) = $limit"
    }
    # IC = 9.6 uA / (150 nA x 64) = 1: gm = 9.6 uA / (1.2 x 25.86 mV) x (1 - 1/e) = 195.5 uS
    set gm [nr::ekv::gm $params 9.6e-6 64 27]
    if {abs($gm - 195.5e-6) > 0.5e-6} {
        error "gm at IC = 1 is $gm, not 195.5 uS"
    }
    # VDSsat = Ut (2 sqrt(1.25) + 3) = 135.4 mV
    set vdsat [nr::ekv::vdsat $params 9.6e-6 64 27]
    if {abs($vdsat - 0.1354) > 0.0002} {
        error "VDSsat at IC = 1 is $vdsat, not 135.4 mV"
    }
}} $ekv_params]

test sizing_ekv_fit_recovers_parameters [list apply {{params} {
    set points {}
    foreach current {1e-6 2e-6 5e-6 10e-6 20e-6 40e-6} {
        lappend points [list [nr::ekv::vgb $params 0.0 $current 64 27] 0.0 $current 64]
    }
    foreach current {5e-6 10e-6 20e-6 40e-6} {
        lappend points [list 0.8 [nr::ekv::vsb $params 0.8 $current 64 27] $current 64]
    }
    set fit [nr::ekv::fit $points 27]
    foreach key {vt0 n is} tolerance {1e-4 1e-4 1e-3} {
        set error [expr {abs([dict get $fit $key] / [dict get $params $key] - 1)}]
        if {$error > $tolerance} {
            error "$key fitted as [dict get $fit $key], not [dict get $params $key]"
        }
    }
    if {[dict get $fit worst] > 1e-5} {
        error "worst residual [dict get $fit worst] V on exact points"
    }
}} $ekv_params]

test sizing_ekv_fit_refuses_bad_points {
    expect_error "*at least three points*" {nr::ekv::fit {{0.5 0 1e-6 10} {0.6 0 2e-6 10}} 27}
    expect_error "*not numeric*" {nr::ekv::fit {{0.5 0 1e-6 10} {0.6 0 x 10} {0.7 0 4e-6 10}} 27}
    expect_error "*is not {vgb vsb id ratio}*" {nr::ekv::fit {{0.5 0 1e-6} {0.6 0 2e-6 10} {0.7 0 4e-6 10}} 27}
    expect_error "*no positive current*" {nr::ekv::fit {{0.5 0 1e-6 10} {0.6 0 0 10} {0.7 0 4e-6 10}} 27}
    expect_error "*span less than 50 mV*" {nr::ekv::fit {{0.5 0 1e-6 10} {0.51 0 2e-6 10} {0.52 0 4e-6 10}} 27}
    expect_error "*outside 1 to 2.5*" {nr::ekv::fit {{0.4 0 1e-6 10} {0.6 0 1.01e-6 10} {0.8 0 1.02e-6 10}} 27}
}

# checks: just inside and just past each bound
test sizing_check_bounds {
    expect_equal 0.0 [dict get [nr::sizing::check a 1.2 max 1.2 %] margin] "margin at the limit"
    if {[llength [nr::sizing::failures [list [nr::sizing::check a 1.2001 max 1.2 %]]]] != 1} {
        error "1.2001 passes a max of 1.2"
    }
    if {[llength [nr::sizing::failures [list [nr::sizing::check a 19.999 min 20 %]]]] != 1} {
        error "19.999 passes a min of 20"
    }
    if {[llength [nr::sizing::failures [list [nr::sizing::check a 20 min 20 %] [nr::sizing::check b 1.2 max 1.2 %]]]] != 0} {
        error "a value at its limit fails"
    }
    expect_error "*neither min nor max*" {nr::sizing::check a 1 least 2 V}
    expect_error "*not a number*" {nr::sizing::check a x max 2 V}
}

test sizing_worst_in_both_orders {
    set low [nr::sizing::check low 1.19 max 1.2 %]
    set high [nr::sizing::check high 1.1 max 1.2 %]
    expect_equal low [dict get [nr::sizing::worst [list $low $high]] name] "worst, low first"
    expect_equal low [dict get [nr::sizing::worst [list $high $low]] name] "worst, low last"
    expect_error "*no records*" {nr::sizing::worst {}}
}

test sizing_pick_in_both_orders {
    # least area among those with headroom, whatever the order
    set small {s s 10 -0.01}
    set middle {m m 20 0.002}
    set large {l l 40 0.05}
    expect_equal m [lindex [nr::sizing::pick [list $small $middle $large]] 0] "pick, ascending"
    expect_equal m [lindex [nr::sizing::pick [list $large $middle $small]] 0] "pick, descending"
    # none with headroom: the greatest margin
    set worse {a a 10 -0.05}
    set better {b b 40 -0.01}
    expect_equal b [lindex [nr::sizing::pick [list $worse $better]] 0] "no headroom, better last"
    expect_equal b [lindex [nr::sizing::pick [list $better $worse]] 0] "no headroom, better first"
    expect_error "*no pair and tail candidates*" {nr::sizing::pick {}}
}

test sizing_headroom_margin_in_both_orders {
    set tight {itail 36e-6 tail_vsd 0.20 tail_vdsat 0.21 m1_vsd 0.3 m1_vdsat 0.2}
    set loose {itail 30e-6 tail_vsd 0.30 tail_vdsat 0.21 m1_vsd 0.3 m1_vdsat 0.2}
    foreach rows [list [dict create a $tight b $loose] [dict create b $loose a $tight]] {
        set margin [nr::sizing::headroom_margin $rows]
        if {abs($margin + 0.01) > 1e-12} {
            error "headroom margin $margin, expected -10 mV"
        }
    }
}

# the checks that the sizing makes, each just past its limit
# The release and stop conditions add up to eq. (10), so a Tswitch past
# T/4 always fails one of them as well.
test sizing_tswitch_just_above_quarter_period {
    set period 100e-9
    set checks [nr::sizing::timing_checks here [expr {25e-9 * 1.0001}] $period 0.3 5e-9]
    set names [lmap check [nr::sizing::failures $checks] {dict get $check name}]
    if {"Tswitch against T/4 (eq. 10), here" ni $names} {
        error "a Tswitch just above T/4 passes eq. (10): $names"
    }
    set checks [nr::sizing::timing_checks here 25e-9 $period 0.3 5e-9]
    expect_equal {} [nr::sizing::failures $checks] "failures at T/4"
}

test sizing_release_lead_just_short {
    # (1 - r) T/4 = 17.5 ns against Tswitch/2 + 6 ns
    set checks [nr::sizing::timing_checks here [expr {2 * (11.5e-9 + 1e-13)}] 100e-9 0.3 6e-9]
    set names [lmap check [nr::sizing::failures $checks] {dict get $check name}]
    expect_equal {{Tswitch/2 + release delay against the release lead, here}} $names "failures"
    set checks [nr::sizing::timing_checks here [expr {2 * (11.5e-9 - 1e-13)}] 100e-9 0.3 6e-9]
    expect_equal {} [nr::sizing::failures $checks] "failures just inside"
}

test sizing_stop_just_short {
    # r T/4 + stop delay = 7.5 ns + 0.5 ns; Tswitch/2 just past it
    set checks [nr::sizing::timing_checks here [expr {2 * 8e-9 + 1e-13}] 100e-9 0.3 0.5e-9]
    set names [lmap check [nr::sizing::failures $checks] {dict get $check name}]
    expect_equal {{Tswitch/2 against the ramp after VREF1, here}} $names "failures"
}

test sizing_switch_rc_just_past {
    expect_equal 1 [llength [nr::sizing::failures [list [nr::sizing::switch_check here [expr {1e-9 + 1e-15}] 15e-9]]]] "5 RC just over a third"
    expect_equal 0 [llength [nr::sizing::failures [list [nr::sizing::switch_check here [expr {1e-9 - 1e-15}] 15e-9]]]] "5 RC just under a third"
}

test sizing_headroom_just_below_zero {
    set headroom {itail 36e-6 tail_vsd 0.2229 tail_vdsat 0.223 m1_vsd 0.3 m1_vdsat 0.17}
    set names [lmap check [nr::sizing::failures [nr::sizing::headroom_checks here $headroom]] {dict get $check name}]
    expect_equal {{tail headroom at 36.0 uA, here}} $names "tail failures"
    set headroom {itail 36e-6 tail_vsd 0.25 tail_vdsat 0.223 m1_vsd 0.1699 m1_vdsat 0.17}
    set names [lmap check [nr::sizing::failures [nr::sizing::headroom_checks here $headroom]] {dict get $check name}]
    expect_equal {{M1 headroom at the peak, 36.0 uA, here}} $names "M1 failures"
}

# trim by hand: C(0) + extra = 100 Cu with exactly binary bits of Cu = 1 fF,
# default code 25, six bits
test sizing_trim_by_hand {
    set bits {1e-15 2e-15 4e-15 8e-15 16e-15 32e-15}
    set figures [nr::array::trim 90e-15 $bits 10e-15 25]
    # up 125/100 - 1, down 1 - 125/163, step 1/100, carry 1/131
    foreach {key expected} {range_up 25.0 range_down 23.3129 step_max 1.0 carry_step 0.763359} {
        if {abs([dict get $figures $key] - $expected) > 1e-4} {
            error "$key is [dict get $figures $key], by hand $expected"
        }
    }
    expect_equal {0 31 0} [list [dict get $figures step_code] [dict get $figures carry_code] [dict get $figures reversals]] \
        "step code, carry code and reversals"
    set limits {range_up 20 range_down 20 step 1.2}
    expect_equal {} [nr::sizing::failures [nr::sizing::trim_checks here $figures $limits]] "failures"
    set figures [nr::array::trim 70e-15 $bits 12e-15 25]
    set names [lmap check [nr::sizing::failures [nr::sizing::trim_checks here $figures $limits]] {dict get $check name}]
    expect_equal {{largest trim step, here}} $names "failures at C(0) + extra = 82 Cu"
    set figures [nr::array::trim 190e-15 $bits 10e-15 25]
    set names [lmap check [nr::sizing::failures [nr::sizing::trim_checks here $figures $limits]] {dict get $check name}]
    expect_equal {{trim range up, here} {trim range down, here}} $names "failures at C(0) + extra = 200 Cu"
}

test sizing_unit_capacitor_by_hand {
    # 2.6 um: 1.5 x 6.76 + 0.16 x 2.6 = 10.556 fF
    set capacitance [nr::sizing::unit_capacitance 2.6 1.0]
    if {abs($capacitance - 10.556e-15) > 1e-19} {
        error "unit of 2.6 um is $capacitance"
    }
    expect_equal 2.6 [nr::sizing::unit_side 10.556e-15] "side for 10.556 fF"
    expect_error "*unknown MIM corner 'nokit'*" {nr::sizing::cap_scale {name x cap nokit}}
}

# operating-point comparison: just inside and just past each kind of tolerance
test sizing_opcheck_tolerances {
    set predictions {gm0_10 {gm0 100e-6} source_10 {source 0.9} tail_10 {tail 20e-6}}
    set inside {gm0_10 109.9e-6 source_10 0.8801 tail_10 19.61e-6}
    foreach record [nr::opcheck::compare $predictions $inside] {
        if {![dict get $record pass]} {
            error "[dict get $record name] fails just inside its tolerance"
        }
    }
    foreach {name value} {gm0_10 110.1e-6 gm0_10 89.9e-6 source_10 0.9201 source_10 0.8799 tail_10 20.41e-6 tail_10 19.59e-6} {
        set failed {}
        foreach record [nr::opcheck::compare $predictions [dict replace $inside $name $value]] {
            if {![dict get $record pass]} {
                lappend failed [dict get $record name]
            }
        }
        expect_equal $name $failed "failure with $name = $value"
    }
    expect_error "*ngspice gave no tail_10*" {nr::opcheck::compare $predictions {gm0_10 1e-4 source_10 0.9}}
    expect_error "*no tolerance for nokit*" {nr::opcheck::compare {a {nokit 1}} {a 1}}
    expect_error "*predicted as zero*" {nr::opcheck::compare {a {gm0 0}} {a 1}}
}

test sizing_si_format {
    expect_equal "11.9 ns" [nr::report::si 11.94e-9 s] "11.94 ns"
    expect_equal "400 mV" [nr::report::si 0.4 V] "0.4 V"
    expect_equal "-632 ps" [nr::report::si -632e-12 s] "negative"
    expect_equal "0 A" [nr::report::si 0 A] "zero"
}

# watchdog: timeout integral by hand
test sizing_watchdog_timeout_at_constant_current {
    # Cwd Vm / I = 291 fF x 0.62 V / 0.7 uA = 257.74 ns
    set charge [nr::sizing::charge_time {0 0.2 0.4 0.6 0.8} {0.7e-6 0.7e-6 0.7e-6 0.7e-6 0.7e-6} 0.62]
    set timeout [expr {291e-15 * $charge}]
    if {abs($timeout / (291e-15 * 0.62 / 0.7e-6) - 1) > 1e-12} {
        error "timeout $timeout, by hand 257.74 ns"
    }
}

test sizing_watchdog_timeout_at_linear_current {
    # I = 1 uA - 0.5 uA/V x V: the integral to 0.5 V is ln(1 / 0.75) / 0.5 uA/V
    # = 575.36 k s/F, so 100 fF reaches 0.5 V in 57.536 ns
    set drains {0 0.2 0.4 0.6 0.8}
    set falling {1.0e-6 0.9e-6 0.8e-6 0.7e-6 0.6e-6}
    set expected [expr {log(1 / 0.75) / 0.5e-6}]
    set charge [nr::sizing::charge_time $drains $falling 0.5]
    if {abs($charge / $expected - 1) > 1e-12} {
        error "integral $charge, by hand $expected"
    }
    if {abs(100e-15 * $charge - 57.536e-9) > 1e-12} {
        error "timeout [expr {100e-15 * $charge}], by hand 57.536 ns"
    }

    # rising the other way: ln(1.25 / 1) / 0.5 uA/V
    set rising {1.0e-6 1.1e-6 1.2e-6 1.3e-6 1.4e-6}
    set charge [nr::sizing::charge_time $drains $rising 0.5]
    if {abs($charge / (log(1.25) / 0.5e-6) - 1) > 1e-12} {
        error "integral with a rising current $charge"
    }
    if {abs([nr::sizing::interpolate $drains $falling 0.3] - 0.85e-6) > 1e-18} {
        error "current at 0.3 V is [nr::sizing::interpolate $drains $falling 0.3], by hand 0.85 uA"
    }
}

test sizing_watchdog_timeout_refuses_bad_curves {
    set drains {0 0.2 0.4 0.6 0.8}
    set currents {1e-6 1e-6 1e-6 1e-6 1e-6}
    expect_error "*do not cover 0 to Vm = 0.85 V*" {nr::sizing::charge_time $drains $currents 0.85}
    expect_error "*do not cover 0 to Vm = 0 V*" {nr::sizing::charge_time $drains $currents 0}
    expect_error "*do not cover 0 to Vm*" {nr::sizing::charge_time {0.1 0.2 0.4 0.6 0.8} $currents 0.5}
    expect_error "*4 currents at 5 drain points*" {nr::sizing::charge_time $drains {1e-6 1e-6 1e-6 1e-6} 0.5}
    expect_error "*do not rise*" {nr::sizing::charge_time {0 0.4 0.2 0.6 0.8} $currents 0.5}
    expect_error "*current '0' is not positive*" {nr::sizing::charge_time $drains {1e-6 1e-6 0 1e-6 1e-6} 0.5}
    expect_error "*current '-1e-7' is not positive*" {nr::sizing::charge_time $drains {1e-6 1e-6 1e-6 1e-6 -1e-7} 0.5}
}

# the unit count: 10 ns a unit against a 100 ns period
test sizing_watchdog_units_round_to_nearest {
    expect_equal 25 [nr::sizing::watchdog_units 2.5 100e-9 1e6 1e-14] "units at 25.0"
    expect_equal 25 [nr::sizing::watchdog_units 2.549 100e-9 1e6 1e-14] "units at 25.49"
    expect_equal 26 [nr::sizing::watchdog_units 2.551 100e-9 1e6 1e-14] "units at 25.51"
    expect_equal 27 [nr::sizing::watchdog_units 2.5 100e-9 8.9e5 1.04e-14] "units at 27.01"
    expect_error "*needs 0 capacitor units*" {nr::sizing::watchdog_units 2.5 100e-9 1e9 1e-14}
}

test sizing_watchdog_periods_just_past {
    foreach {timeout failed} {
        199.99e-9 {min}
        200.01e-9 {}
        299.99e-9 {}
        300.01e-9 {max}
    } {
        set checks [nr::sizing::watchdog_checks here $timeout 100e-9 2.0 3.0]
        expect_equal $failed [lmap check [nr::sizing::failures $checks] {dict get $check bound}] "failures at $timeout s"
    }
}

test sizing_watchdog_code63_just_past {
    set name "watchdog timeout at the typical MIM against the code 63 period, here"
    expect_equal [list $name] [lmap check [nr::sizing::failures [list [nr::sizing::code63_check here 143.69e-9 143.7e-9]]] {dict get $check name}] "failures just short"
    expect_equal {} [nr::sizing::failures [list [nr::sizing::code63_check here 143.71e-9 143.7e-9]]] "failures just over"
}

test sizing_watchdog_worst_in_both_orders {
    # 2.4 T is 0.4 T from its floor, 2.9 T 0.1 T from its ceiling
    set short [nr::sizing::watchdog_checks short 240e-9 100e-9 2.0 3.0]
    set long [nr::sizing::watchdog_checks long 290e-9 100e-9 2.0 3.0]
    foreach records [list [concat $short $long] [concat $long $short] [lreverse [concat $short $long]]] {
        set worst [nr::sizing::worst $records]
        expect_equal {long max} [list [dict get $worst where] [dict get $worst bound]] "worst"
    }
    set early [nr::sizing::code63_check early 150e-9 140e-9]
    set late [nr::sizing::code63_check late 150e-9 145e-9]
    expect_equal late [dict get [nr::sizing::worst [list $early $late]] where] "code 63 worst, late last"
    expect_equal late [dict get [nr::sizing::worst [list $late $early]] where] "code 63 worst, late first"
}

# characterised watchdog figures, as ngspice prints them
proc watchdog_output {replace} {
    set lines [list "sense_vm = 6.186774e-01"]
    foreach label {5 10 15} {
        for {set index 1} {$index <= 5} {incr index} {
            lappend lines "wd_p_t_${label}_$index = [format %.6e [expr {$label * 7.3e-8 - $index * 1e-9}]]"
        }
    }
    set text [join $lines \n]
    dict for {from to} $replace {
        set text [string map [list $from $to] $text]
    }
    return $text
}

proc watchdog_names {} {
    set names {sense_vm}
    foreach label {5 10 15} {
        for {set index 1} {$index <= 5} {incr index} {
            lappend names wd_p_t_${label}_$index
        }
    }
    return $names
}

set watchdog_plan {icontrol 40e-6 frequency 10e6 frequency_low 5e6 frequency_high 15e6}

test sizing_watchdog_figures [list apply {{plan} {
    set figures [nr::spice::figures [watchdog_output {}] [watchdog_names] good]
    set facts [nr::characterise::watchdog $plan {p {}} {t {}} $figures]
    expect_equal 0.6186774 [dict get $facts vm] "Vm"
    expect_equal {5 1e-5 10 2e-5 15 3e-5} [dict get $facts rails] "rail currents"
    expect_equal {7.29e-7 7.28e-7 7.27e-7 7.26e-7 7.25e-7} [dict get $facts currents p t 10] "currents at 10 MHz"
}} $watchdog_plan]

test sizing_watchdog_refuses_bad_figures [list apply {{plan} {
    set figures [nr::spice::figures [watchdog_output {}] [watchdog_names] good]

    # missing, from ngspice and from the figures handed on
    expect_error "*does not print wd_p_t_10_3*" {
        nr::spice::figures [watchdog_output {"wd_p_t_10_3 = " "wd_p_t_10_x = "}] [watchdog_names] missing
    }
    expect_error "*no figure wd_p_t_10_3 for the MWD current with p and t at 10 MHz, drain point 3*" {
        nr::characterise::watchdog $plan {p {}} {t {}} [dict remove $figures wd_p_t_10_3]
    }
    expect_error "*no figure sense_vm for the watchdog sense threshold*" {
        nr::characterise::watchdog $plan {p {}} {t {}} [dict remove $figures sense_vm]
    }

    # garbled
    expect_error "*sense_vm = 6.18x6774e-01, which is not a finite number*" {
        nr::spice::figures [watchdog_output {"6.186774e-01" "6.18x6774e-01"}] [watchdog_names] garbled
    }
    expect_error "*wd_p_t_5_2 = '3.6y-7'*not a finite number*" {
        nr::characterise::watchdog $plan {p {}} {t {}} [dict replace $figures wd_p_t_5_2 3.6y-7]
    }
    expect_error "*sense_vm = 'nan'*not a finite number*" {
        nr::characterise::watchdog $plan {p {}} {t {}} [dict replace $figures sense_vm nan]
    }

    # zero and negative
    expect_error "*wd_p_t_15_5 = 0.0 for the MWD current*not positive*" {
        nr::characterise::watchdog $plan {p {}} {t {}} [dict replace $figures wd_p_t_15_5 0.0]
    }
    expect_error "*sense_vm = -0.61 for the watchdog sense threshold is not positive*" {
        nr::characterise::watchdog $plan {p {}} {t {}} [dict replace $figures sense_vm -0.61]
    }
}} $watchdog_plan]

# every node that a current source feeds has a nodeset
test sizing_deck_nodesets_every_fed_node {
    set plan [source $::nr_root/sizing/plan.tcl]
    set pairs {nr_pair_l {w 32 l 0.5 nf 8}}
    set tails {nr_mirror1_l {w 40 l 1 nf 8} nr_mirror1_s {w 4 l 1 nf 4}}
    lassign [nr::characterise::deck $plan $pairs $tails 15.4] deck names
    set nodesets {}
    set fed {}
    foreach line [split $deck \n] {
        if {[string match ".nodeset *" $line]} {
            foreach item [lrange $line 1 end] {
                regexp {^v\(([^)]+)\)=} $item -> node
                lappend nodesets $node
            }
        } elseif {[string match I* $line]} {
            foreach node [lrange $line 1 2] {
                if {$node ni {0 vdd}} {
                    lappend fed $node
                }
            }
        }
    }
    if {[llength $fed] == 0} {
        error "no current sources in the deck"
    }
    foreach node $fed {
        if {$node ni $nodesets} {
            error "$node is fed by a current source and has no nodeset"
        }
    }
    foreach name {sense_vm wd_nr_pair_l_nr_mirror1_s_15_5 wd_nr_pair_l_nr_mirror1_l_5_1} {
        if {$name ni $names} {
            error "the deck does not print $name"
        }
    }
    if {![regexp {\nVwd_nr_pair_l_nr_mirror1_l_10_d5 wd_nr_pair_l_nr_mirror1_l_10_d5 0 0.8\n} $deck]} {
        error "the MWD drain is not held at 0.8 V"
    }
}
