# Recovery bench control block, run on the stand-in clock of
# tests/cases/recovery_stub.sp. Each case of the bench stays in a state
# outside the single-ramp cycle for a time T that the stand-in's parameters
# set, so its recovery time is T (to a step of 0.5 ns) and every figure
# below is worked out by hand from the stand-in's formula.

set recovery_root [file join $::nr_root build tests recovery_bench]
file delete -force $recovery_root

set recovery_names {worst_us worst_10_us worst_5_us presets watchdog_us watchdog_periods
    tran_us late_edge_c2_10mhz_v late_edge_c2_5mhz_v}
set recovery_short_names {worst_us worst_5_us presets watchdog_us watchdog_periods tran_us
    late_edge_c2_5mhz_v cpu_s}

# the lists of xschem/cells/tb_recovery_long.tcl, which the long form writes
# in place of the short form's
set recovery_long_edits {
    {let run_10 = 0} {let run_10 = 1}
    {compose run_cases values 0 6 7 8 17}
    {compose run_cases values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21}
    {let late_steps = 3} {let late_steps = 6}
}

# T = 0.1 + 0.05 Icontrol / 40 uA + 0.25 (sum of the four .ic) + 0.2 at a
# set latch, in microseconds; the EN pulses stay 0.15 and 0.125 us
set recovery_nominal {
    stub_f 10meg stub_t0 0.1 stub_tc 0.25 stub_tl 0.2 stub_ti 0.05 stub_tp 0
    stub_wd 0.25 stub_late 0.21
}

# Runs a case once, in its own folder, and returns its figures. A stub_drop
# entry names a line of the stand-in that the case leaves out. form is long
# (every case, both points) or short.
proc recovery_run {name changes {form long}} {
    return [once recovery_bench:$form:$name {
        set params [dict merge $::recovery_nominal $changes]
        set drop ""
        if {[dict exists $params stub_drop]} {
            set drop [dict get $params stub_drop]
            dict unset params stub_drop
        }
        set lines {}
        dict for {key value} $params {
            lappend lines ".param $key=$value"
        }
        set folder [file join $::recovery_root $form $name]
        file mkdir $folder
        set edits $::recovery_long_edits
        set names $::recovery_names
        if {$form eq "short"} {
            set edits {}
            set names $::recovery_short_names
        }
        nr::spice::write_file $folder/bench.sp [bench_deck recovery_bench.sp recovery.ctl 40u $edits]
        nr::spice::run $folder $folder/bench.sp \
            [dict create recovery_stub.sp [stub_text recovery_stub.sp $drop] stub.param "[join $lines \n]\n"] $names
    }]
}

# Recovery times are read at the first step after the state changes, and
# ngspice steps at most 0.5 ns
proc recovery_near {figures name expected {tolerance 0.001}} {
    set value [dict get $figures $name]
    if {abs($value - $expected) > $tolerance} {
        error "$name is $value, by hand $expected"
    }
}

# 10 MHz: the worst case is all_high with the latch set, ninth of 22:
# 0.1 + 0.05 + 0.25 x (0.30 + 0.50 + 0.35 + 0.45) + 0.2 = 0.75 us. At 5 MHz
# 0.725 us. c1_clear: 0.15 + 0.25 x 0.14 = 0.185 us; a pulse 0.15 us. No WD
# rises in a pulse case; in all_low at 10 MHz it rises 0.25 us after the
# start, 2.5 periods.
test recovery_nominal_by_hand {
    set figures [recovery_run nominal {}]
    recovery_near $figures worst_us 0.75
    recovery_near $figures worst_10_us 0.75
    recovery_near $figures worst_5_us 0.725
    recovery_near $figures recovery_all_high_set_10mhz_us 0.75
    recovery_near $figures recovery_c1_clear_10mhz_us 0.185
    recovery_near $figures recovery_pulse_20ns_b_5mhz_us 0.125
    recovery_near $figures presets 0 1e-9
    recovery_near $figures watchdog_us 0.25
    recovery_near $figures watchdog_periods 2.5 0.01
}

# DIS1 beats WD where C2 starts above 0.21 V. Six halvings of 0 to 0.4 V try
# 0.2, 0.3, 0.25, 0.225, 0.2125 and 0.20625 and end on 0.2125 V; the
# late_edge cases then start with C2 there, 0.15 + 0.25 x 0.2125 = 0.2031 us
test recovery_late_edge_bisection {
    set figures [recovery_run nominal {}]
    recovery_near $figures late_edge_c2_10mhz_v 0.2125 1e-6
    recovery_near $figures late_edge_c2_5mhz_v 0.2125 1e-6
    recovery_near $figures recovery_late_edge_clear_10mhz_us 0.2031
}

# T falls with Icontrol: all_high_set reads 0.2 + 0.4 + 0.2 - 0.1 = 0.7 us at
# 10 MHz and 0.75 us at 5 MHz, so the worst is the second point's
test recovery_worst_at_the_second_point {
    set figures [recovery_run second_point {stub_t0 0.2 stub_ti -0.1}]
    recovery_near $figures worst_us 0.75
    recovery_near $figures worst_10_us 0.7
    recovery_near $figures worst_5_us 0.75
}

# Only the pulses add: 0.6 x (width / 20 ns) x (delay - 1 period). The last
# case, 20 ns at 1.8 periods, is the worst: 0.15 + 0.48 = 0.63 us at 10 MHz,
# 0.605 us at 5 MHz. WD rises where T passes 0.25 us: 20 ns at both delays
# and 5 ns at 1.8 periods (0.27 us) at 10 MHz, 20 ns at both at 5 MHz, five
# presets; the starts with WD rising at 0.25 us are not counted.
test recovery_worst_is_the_last_case {
    set figures [recovery_run last_case {stub_tc 0 stub_tl 0 stub_tp 0.6}]
    recovery_near $figures worst_us 0.63
    recovery_near $figures worst_10_us 0.63
    recovery_near $figures worst_5_us 0.605
    recovery_near $figures recovery_pulse_5ns_b_10mhz_us 0.27
    recovery_near $figures presets 5 1e-9
}

# Every term takes away: all_low with the latch clear, the first case, is
# the only one at 0.5 us, and the last reads 0.5 - 0.5 x 0.8 = 0.1 us
test recovery_worst_is_the_first_case {
    set figures [recovery_run first_case {stub_t0 0.5 stub_tc -0.25 stub_tl -0.1 stub_ti 0 stub_tp -0.5}]
    recovery_near $figures worst_us 0.5
    recovery_near $figures worst_10_us 0.5
    recovery_near $figures worst_5_us 0.5
    recovery_near $figures recovery_all_low_clear_10mhz_us 0.5
    recovery_near $figures recovery_pulse_20ns_b_10mhz_us 0.1
}

# all_high_set at 10 MHz: 1.28 + 0.1 + 0.4 + 0.2 = 1.98 us, inside the
# 2 us limit, with three periods to show before the case ends at 2.3 us
test recovery_just_inside_2us {
    set figures [recovery_run inside {stub_t0 1.28 stub_ti 0.1}]
    recovery_near $figures worst_us 1.98
    recovery_near $figures worst_5_us 1.93
}

# 1.31 + 0.7 = 2.01 us, just past the limit: the 24 steps of the cycle that
# follow still end by 2.3 us, so the case reads 2.01 us and the limit fails it
test recovery_just_past_2us {
    set figures [recovery_run past {stub_t0 1.31 stub_ti 0.1}]
    recovery_near $figures worst_us 2.01
    recovery_near $figures worst_10_us 2.01
    recovery_near $figures worst_5_us 1.96
}

# 1.8 + 0.7 = 2.5 us at 10 MHz and 2.45 us at 5 MHz: three periods of the
# cycle no longer fit before the case ends, so it never recovers and reads
# 999, as does the worst of its point and of both; all_low_clear still
# reads 1.8 + 0.1 = 1.9 us
test recovery_that_never_ends_reads_999 {
    set figures [recovery_run never {stub_t0 1.8 stub_ti 0.1}]
    recovery_near $figures recovery_all_high_set_10mhz_us 999 1e-9
    recovery_near $figures recovery_all_high_set_5mhz_us 999 1e-9
    recovery_near $figures worst_10_us 999 1e-9
    recovery_near $figures worst_5_us 999 1e-9
    recovery_near $figures worst_us 999 1e-9
    recovery_near $figures recovery_all_low_clear_10mhz_us 1.9
}

# A clock without the WD node: ngspice reports it, and the bench has no
# figure to give
test recovery_refuses_a_missing_node {
    expect_error "*reports*no such*" {recovery_run no_wd {stub_drop Bwd}}
}

# The nominal log with a figure garbled, dropped or repeated, or with the
# stop of a transient
test recovery_refuses_garbled_output {
    recovery_run nominal {}
    set handle [open [file join $::recovery_root long nominal ngspice.log] r]
    set log [read $handle]
    close $handle
    set where "garbled recovery log"
    if {![regexp -line {^worst_us = (\S+)$} $log line]} {
        error "the nominal log has no worst_us line"
    }
    expect_error "*worst_us = 0.7x5, which is not a finite number*" {
        nr::spice::figures [string map [list $line "worst_us = 0.7x5"] $log] $::recovery_names $where
    }
    expect_error "*does not print worst_us*" {
        nr::spice::figures [string map [list $line ""] $log] $::recovery_names $where
    }
    expect_error "*prints worst_us twice*" {
        nr::spice::figures [string map [list $line "$line\n$line"] $log] $::recovery_names $where
    }
    expect_error "*reports: doAnalyses: TRAN:  Timestep too small*" {
        nr::spice::figures [string map [list $line "doAnalyses: TRAN:  Timestep too small; time = 4.85217e-07\n$line"] $log] \
            $::recovery_names $where
    }
}

# The short form at 5 MHz, where T = 0.125 us + 0.25 x (sum of the .ic) +
# 0.2 at a set latch: all_low_clear 0.125, c4_clear 0.125 + 0.035 = 0.16,
# all_low_set 0.325, the 5 ns pulse 0.125 us. Three halvings of 0 to 0.4 V
# try 0.2, 0.3 and 0.25 and end on 0.25 V, so the late edge reads 0.125 +
# 0.0625 = 0.1875 us, 0.016 us less than with the six halvings of the long
# form (0.2125 V). The worst is all_low_set, and the 10 MHz point is not run.
test recovery_short_form_by_hand {
    set figures [recovery_run nominal {} short]
    recovery_near $figures worst_us 0.325
    recovery_near $figures worst_5_us 0.325
    recovery_near $figures recovery_all_low_clear_5mhz_us 0.125
    recovery_near $figures recovery_c4_clear_5mhz_us 0.16
    recovery_near $figures recovery_all_low_set_5mhz_us 0.325
    recovery_near $figures recovery_pulse_5ns_a_5mhz_us 0.125
    recovery_near $figures late_edge_c2_5mhz_v 0.25 1e-6
    recovery_near $figures recovery_late_edge_clear_5mhz_us 0.1875
    recovery_near $figures presets 0 1e-9
    foreach name {worst_10_us recovery_all_high_clear_5mhz_us recovery_c1_clear_5mhz_us
            recovery_pulse_20ns_b_5mhz_us late_edge_c2_10mhz_v} {
        if {[dict exists $figures $name]} {
            error "the short form prints $name"
        }
    }
}

# The late edge is the worst of the short form once the latch adds nothing
# and the start state costs 4 us a volt: 0.125 + 4 x 0.25 = 1.125 us, ahead
# of c4_clear at 0.125 + 0.56 = 0.685 us
test recovery_short_form_worst_is_the_late_edge {
    set figures [recovery_run late_worst {stub_tc 4 stub_tl 0} short]
    recovery_near $figures recovery_late_edge_clear_5mhz_us 1.125
    recovery_near $figures worst_us 1.125
}

# all_low_set at 5 MHz reads 1.755 + 0.025 + 0.2 = 1.98 us, just inside the
# limit, and 2.01 us with 1.785, just past it; each still has three periods
# of the cycle before its case ends at 2.6 us
test recovery_short_form_just_inside_2us {
    set figures [recovery_run inside {stub_t0 1.755} short]
    recovery_near $figures worst_us 1.98
}

test recovery_short_form_just_past_2us {
    set figures [recovery_run past {stub_t0 1.785} short]
    recovery_near $figures worst_us 2.01
}
