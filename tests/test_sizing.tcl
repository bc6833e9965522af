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

# trim by hand: C0 + Cpar = 100 Cu, default code 25, six bits
test sizing_trim_by_hand {
    set figures [nr::sizing::trim 90e-15 1e-15 10e-15 6 25]
    # up 125/100 - 1, down 1 - 125/163, step 1/100, carry 1/131
    foreach {key expected} {range_up 25.0 range_down 23.3129 step_max 1.0 carry_step 0.763359} {
        if {abs([dict get $figures $key] - $expected) > 1e-4} {
            error "$key is [dict get $figures $key], by hand $expected"
        }
    }
    set limits {range_up 20 range_down 20 step 1.2}
    expect_equal {} [nr::sizing::failures [nr::sizing::trim_checks here $figures $limits]] "failures"
    set figures [nr::sizing::trim 70e-15 1e-15 12e-15 6 25]
    set names [lmap check [nr::sizing::failures [nr::sizing::trim_checks here $figures $limits]] {dict get $check name}]
    expect_equal {{largest trim step, here}} $names "failures at C0 + Cpar = 82 Cu"
    set figures [nr::sizing::trim 190e-15 1e-15 10e-15 6 25]
    set names [lmap check [nr::sizing::failures [nr::sizing::trim_checks here $figures $limits]] {dict get $check name}]
    expect_equal {{trim range up, here} {trim range down, here}} $names "failures at C0 + Cpar = 200 Cu"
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
