# Clock bench control block, run on the stand-in clock of tests/cases/clock_stub.sp

set clock_root [file join $::nr_root build tests clock_bench]
file delete -force $clock_root

set clock_names {code error_pct startup_us rise_ns fall_ns duty_pct idd_ua idd_off_ua
    drift_code drift_pct temp_c tran_us presets error_15mhz_pct}

# f = stub_f / (stub_a + code) = 9.88e8 / (80 + code), best at code 19
set clock_nominal {
    stub_f 9.88e8 stub_a 80 stub_tc 0 stub_settle 0 stub_tau 1 stub_life 1e3
    stub_rise 70 stub_fall 50 stub_d 0 stub_idd_on 123u stub_idd_off 3.5u stub_p 1
}

# Runs a case once, in its own folder, and returns its figures
proc clock_run {name temp changes {stub clock_stub.sp}} {
    return [once clock_bench:$name {
        set params [dict merge $::clock_nominal $changes]
        set lines [list ".temp $temp"]
        dict for {key value} $params {
            lappend lines ".param $key=$value"
        }
        set folder [file join $::clock_root $name]
        file mkdir $folder
        nr::spice::write_file $folder/bench.sp [bench_deck clock_bench.sp clock.ctl]
        nr::spice::run $folder $folder/bench.sp \
            [dict create clock_stub.sp [stub_text $stub] stub.param "[join $lines \n]\n"] $::clock_names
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

proc clock_nominal_run {} {
    return [clock_run nominal 27 {}]
}

# From 9.88e8 / 105 = 9.410 MHz at code 25, the block's a = 95 estimates
# 120 x 0.9410 - 95 = 17.9, so code 18. It tries 17, 18 and 19 at 10.186,
# 10.082 and 9.980 MHz: 19 is closest, and 18 brackets 10 MHz with it.
# error_pct = (9.88e8 / 99 / 10 MHz - 1) x 100 = -0.202
test clock_trims_nominal_to_code_19 {
    set figures [clock_nominal_run]
    expect_equal 19 [expr {int([dict get $figures code])}] "code"
    clock_near $figures error_pct -0.2020 0.002
}

# At 27 C the drift figures repeat the trim, and the transient is four
# searches of 1.2 us, the trimmed run of 0.5 us + 41 / 9.980 MHz = 4.608 us
# and 0.2 us with EN low, then 0.8 and 0.5 us at codes 63 and 0 and 1 us at
# 60 uA: 11.908 us
test clock_skips_the_drift_search_at_27c {
    set figures [clock_nominal_run]
    clock_near $figures temp_c 27 1e-9
    expect_equal [dict get $figures code] [dict get $figures drift_code] "drift_code"
    expect_equal [dict get $figures error_pct] [dict get $figures drift_pct] "drift_pct"
    clock_near $figures tran_us 11.908 0.001
    clock_near $figures presets 0 1e-9
}

# No settling, so startup is the first edge: -cos(2 pi phase) crosses 0 a
# quarter cycle after EN, 0.25 / 9.980 MHz = 25.05 ns
test clock_startup_without_settling_is_the_first_edge {
    set figures [clock_nominal_run]
    clock_near $figures startup_us 0.02505 0.0002
}

# 123 + 40 uA with EN high, 3.5 + 40 uA with EN low; the ICTL current comes from VDD
test clock_supply_currents {
    set figures [clock_nominal_run]
    clock_near $figures idd_ua 163.0 0.1
    clock_near $figures idd_off_ua 43.5 0.05
}

# f = 7.88e8 / (60 + code). 9.271 MHz at code 25 gives 120 x 0.9271 - 95 =
# 16.7, so code 16. 15, 16 and 17 all run fast (10.507, 10.368, 10.234 MHz),
# so the walk goes on to 18 (10.103) and 19 (9.975), three codes past the
# estimate. error_pct = (7.88e8 / 79 / 10 MHz - 1) x 100 = -0.253, over six
# searches: 6 x 1.2 + 0.5 + 41 / 9.975 MHz + 0.2 + 0.8 + 0.5 + 1 = 14.310 us
test clock_walks_three_codes_past_the_estimate {
    set figures [clock_run walk 27 {stub_f 7.88e8 stub_a 60}]
    expect_equal 19 [expr {int([dict get $figures code])}] "code"
    clock_near $figures error_pct -0.2532 0.002
    clock_near $figures tran_us 14.310 0.001
}

# f = 5e8 / (10 + code). 14.29 MHz at code 25 estimates 120 x 1.429 - 95 = 76,
# held to 63. 62 and 63 both run slow, and the walk down stops after eight
# codes at 54: error_pct = (5e8 / 64 / 10 MHz - 1) x 100 = -21.875, over
# eleven searches of 1.2 us, a trimmed run of 0.5 us + 41 / 7.8125 MHz =
# 5.748 us, 0.2 us with EN low, 1.3 us at codes 63 and 0 and 1 us at 60 uA:
# 21.448 us
test clock_walk_stops_after_eight_codes {
    set figures [clock_run walk_limit 27 {stub_f 5e8 stub_a 10}]
    expect_equal 54 [expr {int([dict get $figures code])}] "code"
    clock_near $figures error_pct -21.875 0.002
    clock_near $figures tran_us 21.448 0.001
}

# f scales by 1 + 0.28 exp(-t / 0.6 us) after EN. The 1.2 us searches end
# before the clock settles and read it 10% fast, so they keep code 29, read
# at 10.006 MHz. The trimmed run settles at 9.88e8 / 109 = 9.064 MHz there,
# so every search figure is divided by 1.104, and the search goes on from
# (95 + 29) x 0.9064 - 95 = 17.4: codes 16 to 18 still run fast, and the walk
# ends at 19 (9.980 MHz once settled). The edges of its trimmed run fall where
# f0 (t + A tau (1 - exp(-t / tau))) = n + 1/4 with f0 = 9.88e8 / 99; period
# 21 is then 1.09% short of period 40 and period 22 0.91%, so startup is
# edge 22: 1.968 us.
test clock_startup_just_inside_2us {
    set figures [clock_run settle_inside 27 {stub_settle 0.28 stub_tau 0.6}]
    expect_equal 19 [expr {int([dict get $figures code])}] "code"
    clock_near $figures startup_us 1.9676 0.002
}

# As above with A = 0.31: code 19 again, period 22 is 1.04% short and
# period 23 0.87%, so startup is edge 23: 2.050 us
test clock_startup_just_past_2us {
    set figures [clock_run settle_past 27 {stub_settle 0.31 stub_tau 0.6}]
    expect_equal 19 [expr {int([dict get $figures code])}] "code"
    clock_near $figures startup_us 2.0496 0.002
}

# The clock of clock_startup_just_inside_2us meets the startup limit. Once
# the search is scaled by the settled reading it keeps code 19, and periods
# 21 to 40, still settling by 0.36%, read
# (20 / (r41 - r21) / 10 MHz - 1) x 100 = +0.157%
test clock_trims_a_clock_that_settles_in_spec {
    set figures [clock_run settle_inside 27 {stub_settle 0.28 stub_tau 0.6}]
    clock_near $figures error_pct 0.1575 0.002
}

# CLK is high where -cos(2 pi phase) > d, 1/2 - asin(d) / pi of a cycle, and
# crosses 10% and 90% where tanh(s (y - d)) = -+0.8, y = d -+ atanh(0.8) / s =
# d -+ 1.0986 / s. Along y = -cos(2 pi f t) an edge then takes
# (asin(y90) - asin(y10)) / (2 pi f), with f = 9.980 MHz at code 19. The
# steps of ngspice read these edges up to 2.5% long.
proc clock_edges {name d rise_s fall_s duty rise fall} {
    set figures [clock_run $name 27 [list stub_d $d stub_rise $rise_s stub_fall $fall_s]]
    expect_equal 19 [expr {int([dict get $figures code])}] "code"
    clock_near $figures duty_pct $duty 0.05
    clock_within_pct $figures rise_ns $rise 4
    clock_within_pct $figures fall_ns $fall 4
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

# No phase, so CLK stays low. At 0 C the 27 C search runs too and finds the
# ring dead again: runs of 1.2, 4.4, 0.2, 1.2, 0.8, 0.5 and 1 us, 9.3 us. The
# supply figures are measured all the same.
test clock_dead_ring_fails_every_figure {
    set figures [clock_run dead 0 {stub_f 0}]
    foreach {name value} {code 25 drift_code 25 error_pct -100 drift_pct -100
            startup_us 999 rise_ns 999 fall_ns 999 duty_pct 0 temp_c 0 error_15mhz_pct -100} {
        clock_near $figures $name $value 1e-9
    }
    clock_near $figures idd_ua 163.0 0.1
    clock_near $figures idd_off_ua 43.5 0.05
    clock_near $figures tran_us 9.3 0.001
}

# The ring runs through the 1.7 us searches and stops 3 us after EN, so the
# trim holds at code 19 but the trimmed run has about 30 of its 41 edges
test clock_ring_that_stops_fails {
    set figures [clock_run stops 27 {stub_life 3}]
    expect_equal 19 [expr {int([dict get $figures code])}] "code"
    foreach {name value} {error_pct -100 drift_pct -100 startup_us 999 rise_ns 999
            fall_ns 999 duty_pct 0} {
        clock_near $figures $name $value 1e-9
    }
    clock_near $figures idd_ua 163.0 0.1
}

# f scales by 1 - 0.001 (T - 27), so by 1.027 at 0 C. There 9.664 MHz at
# code 25 estimates 120 x 0.9664 - 95 = 21.0, and 20, 21 and 22 read 10.147,
# 10.046 and 9.948 MHz: code 21, error_pct = 0.463. The 27 C search finds
# code 19 as in the nominal case, and code 19 at 0 C runs at
# 1.027 x 9.88e8 / 99 = 10.249 MHz: drift_pct = 2.493. Transient: four
# searches of 1.2 us at 0 C, 0.5 us + 41 / 10.046 MHz = 4.581 us trimmed,
# 0.2 us, four searches at 27 C, one 1.2 us run at 0 C with code 19, and
# 0.8 and 0.5 us at codes 63 and 0, and 1 us at 60 uA: 17.881 us
test clock_drift_at_0c {
    set figures [clock_run cold 0 {stub_tc -0.001}]
    clock_near $figures temp_c 0 1e-9
    expect_equal 21 [expr {int([dict get $figures code])}] "code"
    clock_near $figures error_pct 0.4630 0.002
    expect_equal 19 [expr {int([dict get $figures drift_code])}] "drift_code"
    clock_near $figures drift_pct 2.4925 0.002
    clock_near $figures tran_us 17.881 0.001
}

# At 0 C with f scaled by 1.0081: 9.486 MHz at code 25 estimates 18.8, so 19,
# and 18, 19 and 20 read 10.163, 10.061 and 9.960 MHz: code 20, error_pct =
# (1.0081 x 9.88e8 / 100 / 10 MHz - 1) x 100 = -0.400. The 27 C trim keeps 19,
# which the 0 C search already ran: drift_pct = 0.606 with no run of its own,
# 4 x 1.2 + 0.5 + 41 / 9.960 MHz + 0.2 + 4 x 1.2 + 0.8 + 0.5 + 1 = 16.717 us
test clock_drift_reuses_the_corner_search {
    set figures [clock_run cool 0 {stub_tc -0.0003}]
    expect_equal 20 [expr {int([dict get $figures code])}] "code"
    clock_near $figures error_pct -0.3997 0.002
    expect_equal 19 [expr {int([dict get $figures drift_code])}] "drift_code"
    clock_near $figures drift_pct 0.6063 0.002
    clock_near $figures tran_us 16.717 0.001
}

# The 15 MHz run keeps code 19 and scales Icontrol to 60 uA. With the phase
# rate following Icontrol^p, f = 9.88e8 / 99 x 1.5^p against 15 MHz: p = 1
# gives -0.202%, as error_pct
test clock_15mhz_run_proportional {
    set figures [clock_nominal_run]
    clock_near $figures error_15mhz_pct -0.2020 0.002
}

# p = 0.968964 reads -1.45%, just inside the -1.5% limit, and p = 0.966460
# reads -1.55%, just past it
test clock_15mhz_just_inside_low_limit {
    set figures [clock_run fast_low_inside 27 {stub_p 0.968964}]
    expect_equal 19 [expr {int([dict get $figures code])}] "code"
    clock_near $figures error_15mhz_pct -1.45 0.002
    clock_near $figures error_pct -0.2020 0.002
}

test clock_15mhz_just_past_low_limit {
    set figures [clock_run fast_low_past 27 {stub_p 0.966460}]
    clock_near $figures error_15mhz_pct -1.55 0.002
}

# p = 1.040492 reads +1.45% and p = 1.042922 reads +1.55%
test clock_15mhz_just_inside_high_limit {
    set figures [clock_run fast_high_inside 27 {stub_p 1.040492}]
    clock_near $figures error_15mhz_pct 1.45 0.002
}

test clock_15mhz_just_past_high_limit {
    set figures [clock_run fast_high_past 27 {stub_p 1.042922}]
    clock_near $figures error_15mhz_pct 1.55 0.002
}

# Only Cload holds CLK, so the operating point has no solution
test clock_refuses_an_undriven_clk {
    expect_error "*stepping failed*" {clock_run open 27 {} clock_stub_open.sp}
}

# The nominal log with one figure garbled, dropped or repeated, or with an
# error line; error_pct itself is a figure, not an error
test clock_refuses_garbled_output {
    clock_nominal_run
    set handle [open [file join $::clock_root nominal ngspice.log] r]
    set log [read $handle]
    close $handle
    set where "garbled clock log"
    if {![regexp -line {^duty_pct = (\S+)$} $log line]} {
        error "the nominal log has no duty_pct line"
    }
    expect_error "*duty_pct = 4x.5, which is not a finite number*" {
        nr::spice::figures [string map [list $line "duty_pct = 4x.5"] $log] $::clock_names $where
    }
    expect_error "*does not print duty_pct*" {
        nr::spice::figures [string map [list $line ""] $log] $::clock_names $where
    }
    expect_error "*prints duty_pct twice*" {
        nr::spice::figures [string map [list $line "$line\n$line"] $log] $::clock_names $where
    }
    expect_error "*reports: Error: measure edge_up*" {
        nr::spice::figures [string map [list $line "Error: measure edge_up (WHEN) : out of interval\n$line"] $log] \
            $::clock_names $where
    }
}
