# Trim bench control block, run on the stand-in clock of tests/cases/trim_stub.sp

set trim_root [file join $::nr_root build tests trim_bench]
file delete -force $trim_root

# the short sweep as bench/trim.ctl lists it, the carry set that
# xschem/cells/tb_trimcarry.tcl writes in its place, and the long sweep
set trim_sweep_codes {63 25 31 32 15 16 7 8 4 3 2 1 0}
set trim_carry_codes {31 32 15 16 7 8 4 3 2 1 0}
set trim_long_codes [lreverse [lsearch -all [lrepeat 64 x] x]]

# the carry bench measures one period a code
set trim_carry_changes {{let measured_periods = 2} {let measured_periods = 1}}

# f = stub_f / (stub_a + code), 10 MHz at code 25, times stub_scale at code stub_at
set trim_nominal {
    stub_f 1.2e9 stub_a 95 stub_life 1e3 stub_edge 60 stub_at -10 stub_scale 1 stub_wd_at 1
    stub_lag 1n stub_kick 0 stub_late_at -10 stub_late_scale 1 stub_late_band 0.05
}

# The deck with bench/trim.ctl written in place of its include, and the
# block's code list and any other of its lines replaced, as the testbench
# generator does for the carry bench
proc trim_deck {codes changes} {
    set sweep "\ncompose codes values [join $::trim_sweep_codes { }]\n"
    set list "\ncompose codes values [join $codes { }]\n"
    return [bench_deck trim_bench.sp trim.ctl 40u [list $sweep $list {*}$changes]]
}

# The figures a list of codes gives
proc trim_names {codes} {
    set names {step_max_pct reversals presets tran_us}
    if {0 in $codes && 25 in $codes} {
        lappend names range_up_pct
    }
    if {25 in $codes && 63 in $codes} {
        lappend names range_down_pct
    }
    foreach code $codes {
        lappend names f_${code}_mhz
    }
    return $names
}

# Runs a case once, in its own folder, and returns its figures
proc trim_run {name changes {codes {}} {block_changes {}}} {
    if {$codes eq {}} {
        set codes $::trim_sweep_codes
    }
    return [once trim_bench:$name {
        set params [dict merge $::trim_nominal $changes]
        set lines {}
        dict for {key value} $params {
            lappend lines ".param $key=$value"
        }
        set folder [file join $::trim_root $name]
        file mkdir $folder
        nr::spice::write_file $folder/bench.sp [trim_deck $codes $block_changes]
        nr::spice::run $folder $folder/bench.sp \
            [dict create trim_stub.sp [stub_text trim_stub.sp] stub.param "[join $lines \n]\n"] [trim_names $codes]
    }]
}

proc trim_near {figures name expected tolerance} {
    set value [dict get $figures $name]
    if {abs($value - $expected) > $tolerance} {
        error "$name is $value, by hand $expected"
    }
}

# Percentages to 0.001, frequencies to 0.5 kHz
proc trim_check {figures expected} {
    foreach {name value} $expected {
        set tolerance 0.001
        if {[string match f_*_mhz $name]} {
            set tolerance 0.0005
        }
        trim_near $figures $name $value $tolerance
    }
}

proc trim_side {figures name relation limit} {
    set value [dict get $figures $name]
    if {![expr "$value $relation $limit"]} {
        error "$name is $value, not $relation $limit"
    }
}

# f(k) = 1200 / (95 + k) MHz. range_up = 25 / 95 = 26.316%, range_down =
# 1 - 120 / 158 = 24.051%, and the largest step is 0/1, 1 / 95 = 1.0526%.
# EN crosses 0.6 V at 50.1 ns and the rising edges fall at phase n + 1/4.
# Code 63 drops its first edge and its first period and measures periods 2
# and 3, up to edge 3 at phase 3.25, and the next code is switched in 0.1 of
# a period later, 3.35 T63 = 441.08 ns after EN. Every later code starts 0.1
# of a period after an edge, so its first edge comes 0.9 of its own period
# on, and it is measured up to 3 periods after that: 4 T(k) from switch to
# switch. The eleven codes after 63 hold 12 x 95 + 144 = 1284, so 4 x 1284 /
# 1.2e9 = 4.28 us, and the run ends at 50.1 + 441.08 + 4280 ns = 4.7712 us.
test trim_sweep_nominal_by_hand {
    set figures [trim_run nominal {}]
    trim_check $figures {range_up_pct 26.3158 range_down_pct 24.0506 step_max_pct 1.0526
        reversals 0 f_0_mhz 12.6316 f_1_mhz 12.5 f_25_mhz 10.0 f_31_mhz 9.52381
        f_32_mhz 9.44882 f_63_mhz 7.59494}
    trim_near $figures tran_us 4.7712 0.005
}

# The stand-in's watchdog never rises in the nominal sweep, and rises once
# at 2 us, amid the codes, when told to: the sweep counts that as a preset
test trim_sweep_counts_watchdog_presets {
    trim_near [trim_run nominal {}] presets 0 1e-9
    set figures [trim_run watchdog {stub_wd_at 2u}]
    trim_near $figures presets 1 1e-9
    trim_near $figures f_25_mhz 10.0 0.0005
}

# Every code of the list is printed, each once, and none reads 0
test trim_sweep_prints_every_code {
    set figures [trim_run nominal {}]
    foreach code $::trim_sweep_codes {
        trim_near $figures f_${code}_mhz [expr {1200.0 / (95 + $code)}] 0.0005
    }
}

# The long sweep runs all 64 codes from 63 down to 0: 4 x (63 x 95 + 1953) /
# 1.2e9 = 26.46 us after code 63, which ends 50.1 + 441.08 ns after the start,
# so 26.951 us. Its largest step and its range are those of the short set.
test trim_long_sweep_by_hand {
    set figures [trim_run long {} $::trim_long_codes]
    trim_check $figures {range_up_pct 26.3158 range_down_pct 24.0506 step_max_pct 1.0526
        reversals 0 f_62_mhz 7.64331 f_40_mhz 8.88889}
    trim_near $figures tran_us 26.951 0.02
    foreach code $::trim_long_codes {
        trim_near $figures f_${code}_mhz [expr {1200.0 / (95 + $code)}] 0.0005
    }
}

# stub_a = 124, f = 1.49e9 / (124 + k): range_up = 25 / 124 = 20.161%,
# range_down = 38 / 187 = 20.321%, step 1 / 124 = 0.8065%
test trim_range_up_just_inside_20 {
    set figures [trim_run a124 {stub_f 1.49e9 stub_a 124}]
    trim_check $figures {range_up_pct 20.1613 range_down_pct 20.3209 step_max_pct 0.8065
        reversals 0 f_25_mhz 10.0}
    trim_side $figures range_up_pct >= 20
}

# stub_a = 126: range_up = 25 / 126 = 19.841%, range_down = 38 / 189 = 20.106%
test trim_range_up_just_past_20 {
    set figures [trim_run a126 {stub_f 1.51e9 stub_a 126}]
    trim_check $figures {range_up_pct 19.8413 range_down_pct 20.1058 reversals 0}
    trim_side $figures range_up_pct < 20
}

# stub_a = 126.5: range_down = 38 / 189.5 = 20.053%
test trim_range_down_just_inside_20 {
    set figures [trim_run a126_5 {stub_f 1.515e9 stub_a 126.5}]
    trim_check $figures {range_down_pct 20.0528 range_up_pct 19.7628}
    trim_side $figures range_down_pct >= 20
}

# stub_a = 127.5: range_down = 38 / 190.5 = 19.948%
test trim_range_down_just_past_20 {
    set figures [trim_run a127_5 {stub_f 1.525e9 stub_a 127.5}]
    trim_check $figures {range_down_pct 19.9475 range_up_pct 19.6078}
    trim_side $figures range_down_pct < 20
}

# stub_a = 83.5: step 0/1 = 1 / 83.5 = 1.1976%, f(0) = 1085 / 83.5 and f(1) = 1085 / 84.5 MHz
test trim_step_just_inside_1_2 {
    set figures [trim_run a83_5 {stub_f 1.085e9 stub_a 83.5}]
    trim_check $figures {step_max_pct 1.1976 reversals 0 f_0_mhz 12.9940 f_1_mhz 12.8402}
    trim_side $figures step_max_pct <= 1.2
}

# stub_a = 83: step 0/1 = 1 / 83 = 1.2048%
test trim_step_just_past_1_2 {
    set figures [trim_run a83 {stub_f 1.08e9 stub_a 83}]
    trim_check $figures {step_max_pct 1.2048 reversals 0}
    trim_side $figures step_max_pct > 1.2
}

# f(32) x 0.985: step 31/32 = 127 / (126 x 0.985) - 1 = 2.3286%, the first
# pair of the list
test trim_greatest_step_first_in_the_list {
    set figures [trim_run step_first {stub_at 32 stub_scale 0.985}]
    trim_check $figures {step_max_pct 2.3286 reversals 0 f_32_mhz 9.30709}
}

# f(0) x 1.01: step 0/1 = 1.01 x 96 / 95 - 1 = 2.0632%, the last pair;
# range_up = 1.01 x 120 / 95 - 1 = 27.579%
test trim_greatest_step_last_in_the_list {
    set figures [trim_run step_last {stub_at 0 stub_scale 1.01}]
    trim_check $figures {step_max_pct 2.0632 reversals 0 range_up_pct 27.5789 f_0_mhz 12.7579}
}

# f(32) x 1.01 = 9.54331 MHz, above f(31) = 9.52381 MHz: the first pair
# rises, one reversal, and 0/1 stays the largest step
test trim_reversal_in_the_first_pair {
    set figures [trim_run reversal_first {stub_at 32 stub_scale 1.01}]
    trim_check $figures {reversals 1 step_max_pct 1.0526 f_32_mhz 9.54331}
}

# f(0) x 0.98 = 12.3789 MHz, below f(1) = 12.5 MHz: the last pair rises.
# Step 0/1 is 12.5 / 12.3789 - 1 = 0.978%, so the largest is 1/2, 1 / 96 =
# 1.0417%; range_up = 0.98 x 120 / 95 - 1 = 23.789%
test trim_reversal_in_the_last_pair {
    set figures [trim_run reversal_last {stub_at 0 stub_scale 0.98}]
    trim_check $figures {reversals 1 step_max_pct 1.0417 range_up_pct 23.7895 f_0_mhz 12.3789}
}

# f(16) x 0.87 = 9.40541 MHz, 13% slower than code 15 predicts: its first
# edge still falls before the first stop, and it is measured as any other.
# Step 15/16 = 10.9091 / 9.40541 - 1 = 15.987%.
test trim_slow_code_is_still_measured {
    set figures [trim_run slow_code {stub_at 16 stub_scale 0.87}]
    trim_check $figures {f_15_mhz 10.9091 f_16_mhz 9.40541 step_max_pct 15.987 reversals 0}
}

# After each switch of n codes f is 0.2% x n high and settles with 50 ns, so
# after 63 to 25 the first periods read far off: the block slides on until
# two periods agree within 0.05%, and every code still reads within 0.05%
# of its settled value, with the same largest step and no reversal
test trim_step_that_settles_late_is_absorbed {
    set figures [trim_run kick_short {stub_kick 0.002 stub_lag 50n}]
    foreach code $::trim_sweep_codes {
        trim_near $figures f_${code}_mhz [expr {1200.0 / (95 + $code)}] [expr {0.0005 * 1200.0 / (95 + $code)}]
    }
    trim_check $figures {reversals 0}
    trim_near $figures step_max_pct 1.0526 0.05
}

# The same kick settling with 400 ns: no two periods agree within the three
# periods a code may slide, so the codes fail and so do the figures
test trim_step_that_does_not_settle_fails {
    set figures [trim_run kick_long {stub_kick 0.002 stub_lag 400n}]
    trim_check $figures {f_25_mhz 0 step_max_pct 999 reversals 999 range_up_pct -100 range_down_pct -100}
}

# Code 16 turns 2% fast only once the lag, 100 ns, has come within 0.1 of
# it, 230 ns after its switch, which is after its settling period. The first
# measured pair then disagrees, the block slides on, and code 16 reads
# 1.02 x 10.8108 = 11.0270 MHz, above code 15: one reversal, and a step of
# 1.02 x 110 / 111 - 1 = 1.0811%
test trim_code_that_reads_high_after_settling {
    set figures [trim_run late_high {stub_lag 100n stub_late_at 16 stub_late_scale 1.02 stub_late_band 0.1}]
    trim_check $figures {reversals 1 step_max_pct 1.0811 f_16_mhz 11.0270 f_15_mhz 10.9091}
}

# The carry bench's list. Its steps are 31/32 15/16 7/8 4/3 3/2 2/1 1/0, the
# largest 1 / 95 = 1.0526%, and it has no range. With one period measured,
# code 31 takes its second full period, up to its edge at phase 2.25, and
# ends 50.1 ns + 2.35 x 105 ns after the start; every later code takes 3 T
# from switch to switch, and the ten codes after 31 hold 10 x 95 + 88, so
# 3 x 1038 / 1.2e9 = 2.595 us: 2.8919 us.
test trim_carry_list_by_hand {
    set figures [trim_run carry {} $::trim_carry_codes $::trim_carry_changes]
    trim_check $figures {step_max_pct 1.0526 reversals 0 f_3_mhz 12.2449 f_16_mhz 10.8108
        f_31_mhz 9.52381 f_32_mhz 9.44882}
    trim_near $figures tran_us 2.8919 0.005
    foreach name {f_25_mhz f_63_mhz range_up_pct range_down_pct} {
        if {[dict exists $figures $name]} {
            error "the carry list prints $name"
        }
    }
}

# f(16) x 1.02 = 11.0270 MHz, above f(15) = 10.9091 MHz: one reversal, and
# at 1.02 x 110 / 111 - 1 = 1.0811% the largest step, past the 1.0526% of 0/1
test trim_carry_reversal_at_15_16 {
    set figures [trim_run carry_reversal {stub_at 16 stub_scale 1.02} $::trim_carry_codes $::trim_carry_changes]
    trim_check $figures {reversals 1 step_max_pct 1.0811 f_16_mhz 11.0270}
}

# With one period measured a code the kick of trim_step_that_settles_late_is_absorbed
# is absorbed the same way: the measured period must agree with the one
# before it, and every code of the carry list reads within 0.05%
test trim_carry_step_that_settles_late_is_absorbed {
    set figures [trim_run carry_kick {stub_kick 0.002 stub_lag 50n} $::trim_carry_codes $::trim_carry_changes]
    foreach code $::trim_carry_codes {
        trim_near $figures f_${code}_mhz [expr {1200.0 / (95 + $code)}] [expr {0.0005 * 1200.0 / (95 + $code)}]
    }
    trim_check $figures {reversals 0}
}

# The ring stops 3.3 us after EN, 3.350 us into the run, inside the window
# of code 4, which starts at 3.1545 us: codes 8 and before are measured,
# code 4 and every later one has no edges and fails, and so do the figures
test trim_ring_that_stops_fails {
    set figures [trim_run stops {stub_life 3.3}]
    trim_check $figures {f_8_mhz 11.6505 f_4_mhz 0 f_0_mhz 0 f_25_mhz 10.0 step_max_pct 999
        reversals 999 range_up_pct -100 range_down_pct 24.0506}
}

# Code 0 is switched in at 4.4545 us, and its edges fall at 4.5258, 4.6050,
# 4.6842 and 4.7633 us. The ring stops 4.65 us after EN, 4.70 us into the
# run, within the last measured period, so code 0 fails
test trim_ring_that_stops_in_the_last_measured_period_fails {
    set figures [trim_run stops_last {stub_life 4.65}]
    trim_check $figures {f_1_mhz 12.5 f_0_mhz 0 step_max_pct 999 reversals 999 range_up_pct -100}
}

# No edge at all: code 63 waits until 2.5 us after EN, on stops every 1.1
# predicted periods of 131.67 ns from 100 ns, the first past 2.5501 us at
# 2.5622 us. Each later code then fails at its fourth stop, 4.4 periods
# predicted from 100 ns at code 25: 4.4 x 100 ns x 1284 / 120 = 4.708 us,
# 7.270 us in all.
test trim_dead_ring_fails {
    set figures [trim_run dead {stub_f 0}]
    trim_check $figures {f_0_mhz 0 f_25_mhz 0 f_63_mhz 0 step_max_pct 999 reversals 999
        range_up_pct -100 range_down_pct -100}
    trim_near $figures tran_us 7.270 0.01
}

# Code 16 stands still: it fails at its fourth stop, 4.4 of its predicted
# periods of 92.5 ns after its switch, and code 7 starts from the phase
# it left, so its first edge still comes 0.9 of its period on. The steps
# 15/16 fails, the range does not. The run is 0.4 x 92.5 ns longer than the
# nominal one: 4.8082 us.
test trim_code_that_stands_still_fails_the_steps {
    set figures [trim_run still {stub_at 16 stub_scale 0}]
    trim_check $figures {f_15_mhz 10.9091 f_16_mhz 0 f_7_mhz 11.7647 step_max_pct 999
        reversals 999 range_up_pct 26.3158 range_down_pct 24.0506}
    trim_near $figures tran_us 4.8082 0.005
}

# A transient that ends before the list does: with a ceiling of 3 us, code
# 7 is done at 2.8112 us and code 8 has no time for its periods
test trim_short_transient_fails_the_codes_left {
    set figures [trim_run short {} {} {{let run_limit = 200u} {let run_limit = 3u}}]
    trim_check $figures {f_7_mhz 11.7647 f_8_mhz 0 f_0_mhz 0 step_max_pct 999
        reversals 999 range_up_pct -100 range_down_pct 24.0506}
    trim_near $figures tran_us 3 0.001
}

# CLK renamed in the deck: the block finds no clk vector
test trim_refuses_a_missing_clk {
    expect_error "*clk*" {
        set folder [file join $::trim_root no_clk]
        file mkdir $folder
        set lines {}
        dict for {key value} $::trim_nominal {
            lappend lines ".param $key=$value"
        }
        nr::spice::write_file $folder/bench.sp [string map {" CLK " " OUT "} [trim_deck $::trim_sweep_codes {}]]
        nr::spice::run $folder $folder/bench.sp \
            [dict create trim_stub.sp [stub_text trim_stub.sp] stub.param "[join $lines \n]\n"] [trim_names $::trim_sweep_codes]
    }
}

# The nominal log with one figure garbled, dropped or repeated, or with an error line
test trim_refuses_garbled_output {
    trim_run nominal {}
    set handle [open [file join $::trim_root nominal ngspice.log] r]
    set log [read $handle]
    close $handle
    set where "garbled trim log"
    set names [trim_names $::trim_sweep_codes]
    foreach name {step_max_pct f_31_mhz} {
        if {![regexp -line "^$name = (\\S+)\$" $log line]} {
            error "the nominal log has no $name line"
        }
        expect_error "*$name = 1x.05, which is not a finite number*" {
            nr::spice::figures [string map [list $line "$name = 1x.05"] $log] $names $where
        }
        expect_error "*does not print $name*" {
            nr::spice::figures [string map [list $line ""] $log] $names $where
        }
        expect_error "*prints $name twice*" {
            nr::spice::figures [string map [list $line "$line\n$line"] $log] $names $where
        }
    }
    expect_error "*reports: Error: no such vector clk*" {
        nr::spice::figures [string map [list $line "Error: no such vector clk\n$line"] $log] $names $where
    }
}
