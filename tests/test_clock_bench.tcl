# Clock and tracking bench control block, run on the stand-in clock of
# tests/cases/clock_stub.sp

set clock_root [file join $::nr_root build tests clock_bench]
file delete -force $clock_root

set clock_names {code codes_run f_start_mhz error_pct startup_us rise_ns fall_ns duty_pct
    idd_ua idd_off_ua icontrol_ua presets temp_c tran_us cpu_s}
set tracking_names [concat $clock_names {drift_code drift_pct error_15mhz_pct pin_ratio icontrol_15_ua}]

# f = stub_f / (stub_a + code) = 9.88e8 / (80 + code), best at code 19, with
# an ideal mirror (pin current equal to its 40 uA input)
set clock_nominal {
    stub_f 9.88e8 stub_a 80 stub_tc 0 stub_settle 0 stub_tau 1 stub_life 1e3 stub_delay 0
    stub_rise 70 stub_fall 50 stub_d 0 stub_top 1 stub_idd_on 123u stub_idd_off 3.5u stub_p 1
    stub_g0 1 stub_g1 0 stub_wd_at 1
}

# Runs a case once, in its own folder, and returns its figures; bench is
# clock or tracking
proc clock_run {name temp changes {bench clock} {stub clock_stub.sp}} {
    return [once clock_bench:$bench:$name {
        set params [dict merge $::clock_nominal $changes]
        set lines [list ".temp $temp"]
        dict for {key value} $params {
            lappend lines ".param $key=$value"
        }
        set edits {}
        set names $::clock_names
        if {$bench eq "tracking"} {
            set edits [list "\nlet track = 0\n" "\nlet track = 1\n"]
            set names $::tracking_names
        }
        set folder [file join $::clock_root $bench $name]
        file mkdir $folder
        nr::spice::write_file $folder/bench.sp [bench_deck clock_bench.sp clock.ctl 40u $edits]
        nr::spice::run $folder $folder/bench.sp \
            [dict create clock_stub.sp [stub_text $stub] stub.param "[join $lines \n]\n"] $names
    }]
}

proc clock_near {figures name expected tolerance} {
    set value [dict get $figures $name]
    if {abs($value - $expected) > $tolerance} {
        error "$name is $value, by hand $expected"
    }
}

proc clock_within_pct {figures name expected pct} {
    set value [dict get $figures $name]
    if {abs($value / $expected - 1) * 100 > $pct} {
        error "$name is $value, by hand $expected, more than $pct% apart"
    }
}

proc clock_codes {figures code runs} {
    expect_equal $code [expr {int([dict get $figures code])}] "code"
    expect_equal $runs [expr {int([dict get $figures codes_run])}] "codes_run"
}

proc clock_nominal_run {} {
    return [clock_run nominal 27 {}]
}

# f = 9.88e8 / 105 = 9.40952 MHz at code 25, and with the bench's a = 95
# the code is floor(120 x 0.940952 - 95 + 0.5) = 18, one step off: 10.0816
# MHz, +0.816%, past the 0.6% that asks for a second code. Code 19 reads
# 9.97980 MHz, (9.88e8 / 99 / 10 MHz - 1) x 100 = -0.202%, and is kept.
test clock_code_one_step_off_takes_a_second_code {
    set figures [clock_nominal_run]
    clock_codes $figures 19 2
    clock_near $figures f_start_mhz 9.40952 0.00005
    clock_near $figures error_pct -0.2020 0.002
}

# EN crosses 0.6 V at 50.1 ns and the edges fall at phase n + 1/4. The
# third edge, at 289.22 ns, closes the second period at code 25, and the
# block switches to code 18 at the next stop, 1.1 periods after the second
# edge: 299.85 ns. Code 18 then has its switch period, its settling period
# and one measured period, whose edges come at phase 3.25, 4.25 and 5.25,
# the last at 587.50 ns; the stop 1.1 periods after the one before, at
# 597.42 ns, switches to code 19. Its edges at phase 6.25 to 8.25 end at
# 888.00 ns, and the run stops at 898.03 ns.
test clock_nominal_transient_is_under_a_microsecond {
    set figures [clock_nominal_run]
    clock_near $figures tran_us 0.89803 0.002
    clock_near $figures temp_c 27 1e-9
}

# No settling, so start-up is the first edge, a quarter of a period at code
# 25 after EN: 0.25 / 9.40952 MHz = 26.569 ns
test clock_startup_without_settling_is_the_first_edge {
    clock_near [clock_nominal_run] startup_us 0.026569 0.0002
}

# 123 + 40 uA with EN high, 3.5 + 40 uA with EN low, since the stand-in's
# ICTL current comes from VDD; the pin carries the mirror's 40 uA
test clock_supply_and_pin_currents {
    set figures [clock_nominal_run]
    clock_near $figures idd_ua 163.0 0.05
    clock_near $figures idd_off_ua 43.5 0.05
    clock_near $figures icontrol_ua 40.0 0.005
    clock_near $figures presets 0 1e-9
}

# f = 1.2e9 / (95 + code) is 10 MHz at code 25, so the computed code is 25,
# error_pct 0 and no second code is run
test clock_keeps_a_computed_code_within_0_6_pct {
    set figures [clock_run exact 27 {stub_f 1.2e9 stub_a 95}]
    clock_codes $figures 25 1
    clock_near $figures error_pct 0 0.002
}

# f = 6.442e8 / (40 + code), with steps of about 1.6%: 9.91077 MHz at code
# 25 gives floor(120 x 0.991077 - 94.5) = 24 at 10.0656 MHz, +0.656%, so code
# 25 runs again and reads -0.892%. Code 24 is the closer and is kept.
test clock_keeps_the_first_code_when_the_second_is_farther {
    set figures [clock_run farther 27 {stub_f 6.442e8 stub_a 40}]
    clock_codes $figures 24 2
    clock_near $figures error_pct 0.6563 0.002
    clock_near $figures f_start_mhz 9.91077 0.00005
}

# The stand-in runs on the pin current. With a mirror that gives 1.023 times
# its 40 uA input, f = 9.88e8 / (80 + code) x 1.023 is 9.62594 MHz at code
# 25, the code floor(120 x 0.962594 - 94.5) = 21, and f(21) = 10.00717 MHz,
# +0.0717%, with 40.92 uA read at the pin
test clock_reads_the_pin_current {
    set figures [clock_run mirror 27 {stub_g0 1.023}]
    clock_codes $figures 21 1
    clock_near $figures icontrol_ua 40.92 0.005
    clock_near $figures error_pct 0.0717 0.0005
}

# f(63) = 1.450735e9 / 143 = 10.145 MHz and no code beyond 63: +1.45%, just
# inside the 1.5% of the frequency row; 1.452165e9 gives +1.55%
test clock_error_just_inside_high_limit_at_code_63 {
    set figures [clock_run high_inside 27 {stub_f 1.450735e9}]
    clock_codes $figures 63 1
    clock_near $figures error_pct 1.45 0.002
}

test clock_error_just_past_high_limit_at_code_63 {
    set figures [clock_run high_past 27 {stub_f 1.452165e9}]
    clock_codes $figures 63 1
    clock_near $figures error_pct 1.55 0.002
}

# f(0) = 7.884e8 / 80 = 9.855 MHz: -1.45%; 7.876e8 gives -1.55%
test clock_error_just_inside_low_limit_at_code_0 {
    set figures [clock_run low_inside 27 {stub_f 7.884e8}]
    clock_codes $figures 0 1
    clock_near $figures error_pct -1.45 0.002
}

test clock_error_just_past_low_limit_at_code_0 {
    set figures [clock_run low_past 27 {stub_f 7.876e8}]
    clock_codes $figures 0 1
    clock_near $figures error_pct -1.55 0.002
}

# The ring starts 1.9 us after EN: start-up 1.9 us + 26.569 ns = 1.9266 us,
# inside 2 us; started 2.0 us after EN it reads 2.0266 us, past the limit.
# Both are trimmed as the nominal ring.
test clock_late_start_just_inside_2us {
    set figures [clock_run late_inside 27 {stub_delay 1.9}]
    clock_near $figures startup_us 1.9266 0.002
    clock_codes $figures 19 2
    clock_near $figures error_pct -0.2020 0.002
}

test clock_late_start_just_past_2us {
    set figures [clock_run late_past 27 {stub_delay 2.0}]
    clock_near $figures startup_us 2.0266 0.002
    clock_codes $figures 19 2
}

# A ring with no edge 2.5 us after EN is dead: the run ends at 50.1 ns +
# 2.5 us, every figure fails, and the currents are read over its last 0.2 us
test clock_dead_ring_fails_every_figure {
    set figures [clock_run dead 27 {stub_f 0}]
    foreach {name value} {code 25 codes_run 0 error_pct -100 startup_us 999 rise_ns 999
            fall_ns 999 duty_pct 0 f_start_mhz 0} {
        clock_near $figures $name $value 1e-9
    }
    clock_near $figures idd_ua 163.0 0.05
    clock_near $figures idd_off_ua 43.5 0.05
    clock_near $figures tran_us 2.5511 0.002
}

# The ring stops 0.45 us after EN, inside the window of code 18
test clock_ring_that_stops_fails {
    set figures [clock_run stops 27 {stub_life 0.45}]
    foreach {name value} {error_pct -100 startup_us 999 rise_ns 999 fall_ns 999 duty_pct 0} {
        clock_near $figures $name $value 1e-9
    }
    clock_near $figures idd_ua 163.0 0.05
}

# CLK is high where -cos(2 pi phase) > d, 1/2 - asin(d) / pi of a cycle, and
# crosses 10% and 90% where tanh(s (y - d)) = -+0.8, y = d -+ atanh(0.8) / s =
# d -+ 1.0986 / s. Along y = -cos(2 pi f t) an edge then takes
# (asin(y90) - asin(y10)) / (2 pi f), with f = 9.97980 MHz at code 19. The
# steps of ngspice read these edges up to 2.5% long.
proc clock_edges {name d rise_s fall_s duty rise fall} {
    set figures [clock_run $name 27 [list stub_d $d stub_rise $rise_s stub_fall $fall_s]]
    clock_codes $figures 19 2
    clock_near $figures duty_pct $duty 0.05
    clock_within_pct $figures rise_ns $rise 3
    clock_within_pct $figures fall_ns $fall 3
}

# d = sin(0.055 pi) = 0.171929: 44.5%. Rise, s = 70: asin(0.187623) -
# asin(0.156235) = 0.031865, 0.5082 ns. Fall, s = 50: 0.7115 ns
test clock_duty_just_past_45 {
    clock_edges duty_44_5 0.171929 70 50 44.5 0.5082 0.7115
}

# d = sin(0.045 pi) = 0.140901: 45.5%. Rise, s = 50: asin(0.162873) -
# asin(0.118929) = 0.044391, 0.7079 ns. Fall, s = 70: 0.5056 ns
test clock_duty_just_inside_45 {
    clock_edges duty_45_5 0.140901 50 70 45.5 0.7079 0.5056
}

# d = -0.140901: 54.5%, rise 0.5056 ns at s = 70, fall 0.7079 ns at s = 50
test clock_duty_just_inside_55 {
    clock_edges duty_54_5 -0.140901 70 50 54.5 0.5056 0.7079
}

# d = -0.171929: 55.5%, rise 0.7115 ns at s = 50, fall 0.5082 ns at s = 70
test clock_duty_just_past_55 {
    clock_edges duty_55_5 -0.171929 50 70 55.5 0.7115 0.5082
}

# d = 0: 2 asin(1.0986 / s) / (2 pi f) is 0.970 ns at s = 36.13 and 1.030 ns
# at s = 34.03, on each side of the 1 ns limit, rising and falling alike
test clock_edges_just_inside_1ns {
    clock_edges edges_inside 0 36.13 36.13 50 0.970 0.970
    set figures [clock_run edges_inside 27 {stub_rise 36.13 stub_fall 36.13}]
    if {[dict get $figures rise_ns] >= 1 || [dict get $figures fall_ns] >= 1} {
        error "edges read [dict get $figures rise_ns] and [dict get $figures fall_ns] ns"
    }
}

test clock_edges_just_past_1ns {
    clock_edges edges_past 0 34.03 34.03 50 1.030 1.030
    set figures [clock_run edges_past 27 {stub_rise 34.03 stub_fall 34.03}]
    if {[dict get $figures rise_ns] <= 1 || [dict get $figures fall_ns] <= 1} {
        error "edges read [dict get $figures rise_ns] and [dict get $figures fall_ns] ns"
    }
}

# CLK swings to 85% of VDD only, so no edge reaches 90%: the 10-90% edges
# cannot be measured and fail, while the frequency and duty still read. CLK
# crosses 0.6 V where tanh = 0.1765, -cos(2 pi phase) = 0.1784 / s, so 0.0025
# after the rise (s = 70) and 0.0036 before the fall (s = 50): 49.90%
test clock_edge_that_misses_90_pct_fails {
    set figures [clock_run low_swing 27 {stub_top 0.85}]
    clock_codes $figures 19 2
    clock_near $figures error_pct -0.2020 0.002
    clock_near $figures duty_pct 49.90 0.02
    clock_near $figures rise_ns 999 1e-9
    clock_near $figures fall_ns 999 1e-9
}

# 209.5 + 40 uA and 210.5 + 40 uA with EN high, each side of 250 uA
test clock_supply_current_just_inside_250ua {
    clock_near [clock_run idd_inside 27 {stub_idd_on 209.5u}] idd_ua 249.5 0.05
}

test clock_supply_current_just_past_250ua {
    clock_near [clock_run idd_past 27 {stub_idd_on 210.5u}] idd_ua 250.5 0.05
}

# One rise of the watchdog at 0.5 us, during the trim, is one preset
test clock_counts_a_watchdog_preset {
    set figures [clock_run preset 27 {stub_wd_at 0.5u}]
    clock_near $figures presets 1 1e-9
    clock_codes $figures 19 2
}

# The trim of a clock that settles slowly: f scales by 1 + 0.31 exp(-t /
# 0.6 us) after EN, so the period stays more than 1% short of its settled
# value until 0.6 us x ln(31) = 2.06 us, past the 2 us limit. The block
# leaves code 25 once two periods agree within 0.2%, about 1.6 us after EN,
# and judges start-up against the last of them, which is still 1% short, so
# it reads about 1.6 us. Listed in tests/misses.
test clock_startup_of_a_slowly_settling_clock_is_past_2us {
    set figures [clock_run settle_slow 27 {stub_settle 0.31 stub_tau 0.6}]
    if {[dict get $figures startup_us] <= 2} {
        error "startup_us is [dict get $figures startup_us], the clock settles within 1% only after 2.06 us"
    }
}

# Tracking bench at 27 C with the testbench's mirror error: 40 uA in gives
# 40.92 uA at the pin and 60 uA in 60.37 uA, a ratio of 1.47532. The trim
# keeps code 21 (+0.0717%, as in clock_reads_the_pin_current), and at 1.5
# times the input f(21) x 1.47532 is scaled by 1.5 x 40.92 / 60.37, so the
# 15 MHz figure is the 10 MHz error again. At 27 C the drift figures repeat
# the trim.
test tracking_scales_15mhz_by_the_pin_currents {
    set figures [clock_run mirror 27 {stub_g0 1.023 stub_g1 -0.016833} tracking]
    clock_codes $figures 21 1
    clock_near $figures pin_ratio 1.47532 0.00005
    clock_near $figures icontrol_15_ua 60.37 0.005
    clock_near $figures error_15mhz_pct 0.0717 0.0005
    expect_equal [dict get $figures code] [dict get $figures drift_code] "drift_code"
    expect_equal [dict get $figures error_pct] [dict get $figures drift_pct] "drift_pct"
}

# Without the scaling the same run would read (1.47532 / 1.5 x 1.000717 - 1)
# x 100 = -1.575%, past the limit: the mirror's error alone fails the row
test tracking_without_the_scaling_would_fail {
    set figures [clock_run mirror 27 {stub_g0 1.023 stub_g1 -0.016833} tracking]
    set unscaled [expr {((1 + [dict get $figures error_15mhz_pct] / 100) * [dict get $figures pin_ratio] / 1.5 - 1) * 100}]
    if {abs($unscaled + 1.5750) > 0.002} {
        error "unscaled figure $unscaled, by hand -1.5750"
    }
}

# With an ideal mirror and f following (I / 40 uA)^p, the code-19 clock at
# 60 uA reads (0.99798 x 1.5^(p - 1) - 1) x 100: -1.45% at p = 0.968964,
# -1.55% at p = 0.966460, +1.45% at p = 1.040492 and +1.55% at p = 1.042922
foreach {label p expected} {
    just_inside_low_limit 0.968964 -1.45
    just_past_low_limit 0.966460 -1.55
    just_inside_high_limit 1.040492 1.45
    just_past_high_limit 1.042922 1.55
} {
    test tracking_15mhz_$label [list apply {{label p expected} {
        set figures [clock_run fast_$label 27 [list stub_p $p] tracking]
        clock_codes $figures 19 2
        clock_near $figures error_15mhz_pct $expected 0.002
        clock_near $figures pin_ratio 1.5 0.00005
    }} $label $p $expected]
}

# f scales by 1 - 0.001 (T - 27), by 1.027 at 0 C. The 27 C pass keeps code
# 19 as the nominal case. At 0 C, 9.66358 MHz at code 25 gives code
# floor(120 x 0.966358 - 94.5) = 21 at 10.04630 MHz, +0.4630%. Code 19 then
# runs in the same transient at 1.027 x 9.97980 = 10.24925 MHz: drift_pct
# +2.4925. The 15 MHz figure is that of code 21, +0.4630%.
test tracking_drift_at_0c {
    set figures [clock_run cold 0 {stub_tc -0.001} tracking]
    clock_near $figures temp_c 0 1e-9
    clock_codes $figures 21 1
    clock_near $figures error_pct 0.4630 0.0005
    expect_equal 19 [expr {int([dict get $figures drift_code])}] "drift_code"
    clock_near $figures drift_pct 2.4925 0.002
    clock_near $figures error_15mhz_pct 0.4630 0.0005
}

# At 0 C with f scaled by 1.0081: 9.48574 MHz at code 25 gives code 19 at
# 10.06064 MHz, +0.606%, so code 20 runs too and is kept at -0.3997%. The
# 27 C trim keeps 19, which the 0 C trim already ran: drift_pct 0.6064 with
# no window of its own, and the 15 MHz figure is code 20's
test tracking_drift_reuses_the_corner_window {
    set figures [clock_run cool 0 {stub_tc -0.0003} tracking]
    clock_codes $figures 20 2
    clock_near $figures error_pct -0.3997 0.002
    expect_equal 19 [expr {int([dict get $figures drift_code])}] "drift_code"
    clock_near $figures drift_pct 0.6064 0.002
    clock_near $figures error_15mhz_pct -0.3997 0.002
}

# The clock bench prints no tracking figure
test clock_bench_prints_no_tracking_figure {
    clock_nominal_run
    set handle [open [file join $::clock_root clock nominal ngspice.log] r]
    set log [read $handle]
    close $handle
    foreach name {drift_pct error_15mhz_pct pin_ratio} {
        if {[regexp -line "^$name = " $log]} {
            error "the clock bench prints $name"
        }
    }
}

# Only Cload holds CLK, so the operating point has no solution
test clock_refuses_an_undriven_clk {
    expect_error "*stepping failed*" {clock_run open 27 {} clock clock_stub_open.sp}
}

# CLK renamed in the deck: the block finds no clk vector
test clock_refuses_a_missing_clk {
    expect_error "*clk*" {
        set folder [file join $::clock_root no_clk]
        file mkdir $folder
        set lines {}
        dict for {key value} $::clock_nominal {
            lappend lines ".param $key=$value"
        }
        nr::spice::write_file $folder/bench.sp [string map {" clk ninramp_clock" " out ninramp_clock" "Cload clk" "Cload out"} \
            [bench_deck clock_bench.sp clock.ctl 40u]]
        nr::spice::run $folder $folder/bench.sp \
            [dict create clock_stub.sp [stub_text clock_stub.sp] stub.param "[join $lines \n]\n"] $::clock_names
    }
}

# The nominal log with one figure garbled, dropped or repeated, or with an
# error line; error_pct itself is a figure, not an error
test clock_refuses_garbled_output {
    clock_nominal_run
    set handle [open [file join $::clock_root clock nominal ngspice.log] r]
    set log [read $handle]
    close $handle
    set where "garbled clock log"
    foreach name {duty_pct cpu_s} {
        if {![regexp -line "^$name = (\\S+)\$" $log line]} {
            error "the nominal log has no $name line"
        }
        expect_error "*$name = 4x.5, which is not a finite number*" {
            nr::spice::figures [string map [list $line "$name = 4x.5"] $log] $::clock_names $where
        }
        expect_error "*does not print $name*" {
            nr::spice::figures [string map [list $line ""] $log] $::clock_names $where
        }
        expect_error "*prints $name twice*" {
            nr::spice::figures [string map [list $line "$line\n$line"] $log] $::clock_names $where
        }
    }
    expect_error "*reports: Error: cpu_time*" {
        nr::spice::figures [string map [list $line "Error: cpu_time: no ngspice process above this one"] $log] \
            $::clock_names $where
    }
}

# Every block that runs a clock in stops gets the shared edge finder pasted
# in place of its paste line, as the testbenches and the tests draw them
test bench_blocks_paste_the_shared_edge_finder {
    foreach control {clock trim linearity supplysens} {
        set text [nr::schematic::control_text test $control]
        if {[regexp -line {^\s*\* paste } $text]} {
            error "$control.ctl keeps a paste line"
        }
        if {[string first "let edges\[edge_count\] = vecmin(later)" $text] < 0} {
            error "$control.ctl has no edge finder"
        }
    }
}

# A paste line that names no file fails with the file's path
test bench_block_with_a_missing_piece_fails {
    set saved $nr::schematic::root
    set folder [file join $::clock_root paste]
    file mkdir $folder/bench
    file copy -force [file join $::nr_root tests cases paste_missing.ctl] $folder/bench/paste_missing.ctl
    set nr::schematic::root $folder
    set status [catch {nr::schematic::control_text test paste_missing} message]
    set nr::schematic::root $saved
    if {!$status || ![string match "*no measurement*no_such_piece.ctl*" $message]} {
        error "status $status: $message"
    }
}

# Icontrol goes on the line after .control, as the testbench generator
# writes the sizing's
test bench_block_gets_icontrol_after_its_control_line {
    set text [nr::schematic::sized_measurement test clock "* head\n.control\nlet a = 1\n.endc\n" 43.95u]
    expect_equal "* head\n.control\n* the sizing's Icontrol of 10 MHz (build/sizing/sizes.tcl)\nlet icontrol_sized = 43.95u\nlet a = 1\n.endc\n" \
        $text "block"
}

test bench_block_without_a_control_line_is_refused {
    expect_error "*bench/clock.ctl has no .control line*" {
        nr::schematic::sized_measurement test clock "* head\nlet a = 1\n.endc\n" 40u
    }
    expect_error "*bench/clock.ctl has no .control line*" {
        nr::schematic::sized_measurement test clock "" 40u
    }
}

test bench_block_with_a_garbled_icontrol_is_refused {
    foreach value {4x.5u 40uA -40u 0u {} 1e-5} {
        expect_error "*Icontrol '$value' for bench/clock.ctl is not a positive number*" [list \
            nr::schematic::sized_measurement test clock ".control\nlet a = 1\n.endc\n" $value]
    }
}

test bench_deck_without_the_mirror_input_is_refused {
    set folder [file join $::clock_root no_icontrol]
    file mkdir $folder/tests/cases
    set deck [string map {@ICONTROL@ 40u} [case_text tests cases clock_bench.sp]]
    nr::spice::write_file $folder/tests/cases/clock_bench.sp $deck
    set saved $::nr_root
    set ::nr_root $folder
    set status [catch {bench_deck clock_bench.sp clock.ctl 40u} message]
    set ::nr_root $saved
    if {!$status || ![string match "*has no @ICONTROL@*" $message]} {
        error "status $status: $message"
    }
}
