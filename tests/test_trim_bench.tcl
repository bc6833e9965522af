# Trim bench control block, run on the stand-in clock of tests/cases/trim_stub.sp

set trim_root [file join $::nr_root build tests trim_bench]
file delete -force $trim_root

set trim_carry_codes {0 1 3 4 7 8 15 16 24 25 26 31 32 47 48 62 63}
set trim_sweep_codes [lsearch -all [lrepeat 64 x] x]

# f = stub_f / (stub_a + code), 10 MHz at code 25, times stub_scale at code stub_at
set trim_nominal {
    stub_f 1.2e9 stub_a 95 stub_life 1e3 stub_edge 60 stub_at -10 stub_scale 1 stub_wd_at 1
}

# The deck with bench/trim.ctl written in place of its include, and the
# block's code list and any other of its lines replaced, as the testbench
# generator does for the carry bench
proc trim_deck {codes changes} {
    set sweep "\ncompose codes values [join $::trim_sweep_codes { }]\n"
    set list "\ncompose codes values [join $codes { }]\n"
    return [bench_deck trim_bench.sp trim.ctl [list $sweep $list {*}$changes]]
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
# 1 - 120 / 158 = 24.051%, and the largest step is the first, 1 / 95 = 1.0526%.
# EN crosses 0.6 V at 50.1 ns and the rising edges fall at phase n + 1/4; the
# 2 us lead-in ends after edge 24 of code 0, whose fifth edge after it is
# edge 29 at 50.1 ns + 29.25 x 79.167 ns = 2.3657 us. Each later code runs
# five periods, 5 x (63 x 95 + 2016) / 1.2e9 = 33.3375 us. A code starts 0.1
# of the last period after the edge before it, so over the list the edges
# come 0.1 (T63 - T0) = 5.25 ns early, and the run stops 0.1 T63 = 13.17 ns
# after the last edge: 35.7112 us.
test trim_sweep_nominal_by_hand {
    set figures [trim_run nominal {}]
    trim_check $figures {range_up_pct 26.3158 range_down_pct 24.0506 step_max_pct 1.0526
        reversals 0 f_0_mhz 12.6316 f_1_mhz 12.5 f_25_mhz 10.0 f_26_mhz 9.91736
        f_62_mhz 7.64331 f_63_mhz 7.59494}
    trim_near $figures tran_us 35.7112 0.002
}

# The stand-in's watchdog never rises in the nominal sweep, and rises once
# at 20 us, amid the codes, when told to: the sweep counts that as a preset
test trim_sweep_counts_watchdog_presets {
    trim_near [trim_run nominal {}] presets 0 1e-9
    set figures [trim_run watchdog {stub_wd_at 20u}]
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

# f(0) x 1.01: step 0/1 = 1.01 x 96 / 95 - 1 = 2.0632%, the first pair of the
# list; range_up = 1.01 x 120 / 95 - 1 = 27.579%
test trim_greatest_step_first_in_the_list {
    set figures [trim_run step_first {stub_at 0 stub_scale 1.01}]
    trim_check $figures {step_max_pct 2.0632 reversals 0 range_up_pct 27.5789 f_0_mhz 12.7579}
}

# f(63) x 0.985: step 62/63 = 158 / (157 x 0.985) - 1 = 2.1695%, the last
# pair; range_down = 1 - 0.985 x 120 / 158 = 25.190%
test trim_greatest_step_last_in_the_list {
    set figures [trim_run step_last {stub_at 63 stub_scale 0.985}]
    trim_check $figures {step_max_pct 2.1695 reversals 0 range_down_pct 25.1899 f_63_mhz 7.48101}
}

# f(0) x 0.98 = 12.3789 MHz, below f(1) = 12.5 MHz: one step rises, 62 fall.
# Step 0/1 is 12.5 / 12.3789 - 1 = 0.978%, so the largest is 1/2, 1 / 96 =
# 1.0417%; range_up = 0.98 x 120 / 95 - 1 = 23.789%
test trim_reversal_at_code_0 {
    set figures [trim_run reversal_first {stub_at 0 stub_scale 0.98}]
    trim_check $figures {reversals 1 step_max_pct 1.0417 range_up_pct 23.7895 f_0_mhz 12.3789}
}

# f(63) x 1.01 = 7.67089 MHz, above f(62) = 7.64331 MHz: one reversal, a
# step of 1.01 x 157 / 158 - 1 = 0.361%; range_down = 1 - 1.01 x 120 / 158 = 23.291%
test trim_reversal_at_code_63 {
    set figures [trim_run reversal_last {stub_at 63 stub_scale 1.01}]
    trim_check $figures {reversals 1 step_max_pct 1.0526 range_down_pct 23.2911 f_63_mhz 7.67089}
}

# f(30) x 0.87 = 8.352 MHz, 13% slower than code 29 predicts: its fifth edge
# comes after the first stop, and it is measured at the next. Step 29/30 =
# 9.67742 / 8.352 - 1 = 15.870%, and 30/31 rises, one reversal.
test trim_slow_code_is_still_measured {
    set figures [trim_run slow_code {stub_at 30 stub_scale 0.87}]
    trim_check $figures {f_29_mhz 9.67742 f_30_mhz 8.352 f_31_mhz 9.52381 step_max_pct 15.870
        reversals 1}
}

# The carry bench's list. Its steps are 0/1 3/4 7/8 15/16 24/25 25/26
# 31/32 47/48 62/63, the largest 1 / 95 = 1.0526%; 1/3 (2.08%) and 16/24
# (7.2%) are no steps. Range as in the sweep. Transient: code 0 to its fifth
# edge after 2 us, 2.3657 us, five periods of each other code, 5 x (16 x 95 +
# 412) / 1.2e9 = 8.05 us, less 5.25 ns and with 13.17 ns at the end as in
# the sweep: 10.4237 us.
test trim_carry_list_by_hand {
    set figures [trim_run carry {} $::trim_carry_codes]
    trim_check $figures {step_max_pct 1.0526 reversals 0 range_up_pct 26.3158
        range_down_pct 24.0506 f_3_mhz 12.2449 f_16_mhz 10.8108 f_24_mhz 10.0840
        f_31_mhz 9.52381 f_32_mhz 9.44882 f_48_mhz 8.39161}
    trim_near $figures tran_us 10.4237 0.002
    if {[dict exists $figures f_2_mhz]} {
        error "the carry list prints f_2_mhz"
    }
}

# f(32) x 0.985: step 31/32 = 127 / (126 x 0.985) - 1 = 2.3286%
test trim_carry_step_at_31_32 {
    set figures [trim_run carry_step {stub_at 32 stub_scale 0.985} $::trim_carry_codes]
    trim_check $figures {step_max_pct 2.3286 reversals 0 f_32_mhz 9.30709}
}

# f(16) x 1.02 = 11.0270 MHz, above f(15) = 10.9091 MHz: one reversal, and
# at 1.02 x 110 / 111 - 1 = 1.0811% the largest step, past the 1.0526% of 0/1
test trim_carry_reversal_at_15_16 {
    set figures [trim_run carry_reversal {stub_at 16 stub_scale 1.02} $::trim_carry_codes]
    trim_check $figures {reversals 1 step_max_pct 1.0811 f_16_mhz 11.0270}
}

# The ring stops 10 us after EN. Code 17's fifth edge falls at 2.3657 us +
# 5 x (17 x 95 + 153) / 1.2e9 = 9.731 us; code 18 starts 9.4 ns later and
# has three edges before 10.05 us. Code 18 and every later one waits its
# deadline, 6.9 periods predicted from code 17: 9.740 + 6.9 x (46 x 95 +
# 1863) / 1.2e9 = 45.58 us. f(25) and f(63) are 0, so every figure fails.
test trim_ring_that_stops_fails {
    set figures [trim_run stops {stub_life 10}]
    trim_check $figures {f_17_mhz 10.7143 f_18_mhz 0 f_25_mhz 0 f_63_mhz 0
        step_max_pct 999 reversals 999 range_up_pct -100 range_down_pct -100}
    trim_near $figures tran_us 45.58 0.03
}

# No edge at all: the lead-in leaves the guess of 100 ns at code 25, and
# every code waits 6.9 x 100 ns x (95 + k) / 120: 2 us + 6.9 x 8096 / 1200 x
# 0.1 us = 48.552 us, and each of the 65 slots ends on the first step of up
# to 0.5 ns past its deadline
test trim_dead_ring_fails {
    set figures [trim_run dead {stub_f 0}]
    trim_check $figures {f_0_mhz 0 f_25_mhz 0 f_63_mhz 0 step_max_pct 999 reversals 999
        range_up_pct -100 range_down_pct -100}
    trim_near $figures tran_us 48.552 0.03
}

# Code 40 stands still: it waits 6.9 x 112.5 ns, and code 41 starts from the
# phase it left, with its fifth edge 4.9 periods on. The steps 39/40 and
# 40/41 fail, the range does not. Transient: code 39's fifth edge at 2.3657 +
# 5 x 4485 / 1.2e9 - 0.003 = 21.050 us, 0.1 T39, 6.9 T40 and 5 T41 to
# 22.404 us, then 4.9 T42 and five periods of codes 43 to 63, 13.521 - 0.011
# - 0.002 us, and 0.1 T63: 35.925 us
test trim_code_that_stands_still_fails_the_steps {
    set figures [trim_run still {stub_at 40 stub_scale 0}]
    trim_check $figures {f_39_mhz 8.95522 f_40_mhz 0 f_41_mhz 8.82353 step_max_pct 999
        reversals 999 range_up_pct 26.3158 range_down_pct 24.0506}
    trim_near $figures tran_us 35.925 0.01
}

# A transient that ends before the list does: with a ceiling of 20 us, code
# 37's fifth edge comes at 2.3657 + 5 x 4218 / 1.2e9 - 0.003 = 19.938 us and
# code 38 has no time for its five
test trim_short_transient_fails_the_codes_left {
    set figures [trim_run short {} {} {{let run_limit = 200u} {let run_limit = 20u}}]
    trim_check $figures {f_37_mhz 9.09091 f_38_mhz 0 f_63_mhz 0 step_max_pct 999
        reversals 999 range_up_pct 26.3158 range_down_pct -100}
    trim_near $figures tran_us 20 0.001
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
