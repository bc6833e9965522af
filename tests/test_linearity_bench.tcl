# Linearity and supply sensitivity benches, run on the stand-in clock of
# tests/cases/linearity_stub.sp, whose frequency is a set function of the
# ICTL current and of VDD, so that every figure below is worked by hand.
#
# The testbench's mirror is ideal unless a case sets stub_g0 and stub_g1, so
# the pin carries the mirror's input, and the fit is made against the pin
# current that the bench reads. The sweep is one transient. The 40 uA point
# is measured over the second full period after EN, and the run goes on 0.1
# of a period after it, 50.1 ns + 2.35 T after the start; every later point
# is measured over the second full period after its step and takes 3 T from
# step to step. Without retries the points at 10, 15.15, 13.333, 11.667,
# 8.333, 6.667 and 4.95 MHz take 50.1 ns + 235 ns + 3 x 698.74 ns = 2.3813 us.

set linearity_root [file join $::nr_root build tests linearity_bench]
file delete -force $linearity_root

set linearity_names {dev_max_pct slope_mhz_per_ua intercept_mhz f_min_mhz f_max_mhz
    ictl_1_ua ictl_2_ua ictl_3_ua ictl_4_ua ictl_5_ua ictl_6_ua ictl_7_ua
    f_1_mhz f_2_mhz f_3_mhz f_4_mhz f_5_mhz f_6_mhz f_7_mhz tran_us}
set supplysens_names {f_1v14_mhz f_1v20_mhz f_1v26_mhz ictl_1v14_ua ictl_1v20_ua ictl_1v26_ua
    pct_per_v abs_pct_per_v tran_us}

# f = Icontrol / (2 VREF1 Ctot), 0.25 MHz/uA, at any supply and for good
set linearity_nominal {
    stub_vref 0.4 stub_ctot 5p stub_f0 0 stub_kv 0 stub_kq 0 stub_kc 0 stub_i0 40
    stub_istop 1e6 stub_vmin 0 stub_life 0 stub_g0 1 stub_g1 0 stub_lambda 0
}

# Runs a case of one bench once, in its own folder, and returns its figures.
# A stub_drop entry names a line of the stand-in that the case leaves out.
proc linearity_case {bench name changes} {
    return [once $bench:$name {
        set params [dict merge $::linearity_nominal $changes]
        set drop ""
        if {[dict exists $params stub_drop]} {
            set drop [dict get $params stub_drop]
            dict unset params stub_drop
        }
        set lines {}
        dict for {key value} $params {
            lappend lines ".param $key=$value"
        }
        set folder [file join $::linearity_root $bench $name]
        file mkdir $folder
        nr::spice::write_file $folder/bench.sp [bench_deck ${bench}_bench.sp $bench.ctl 40u]
        set names [set ::${bench}_names]
        nr::spice::run $folder $folder/bench.sp \
            [dict create linearity_stub.sp [stub_text linearity_stub.sp $drop] stub.param "[join $lines \n]\n"] $names
    }]
}

proc linearity_run {name changes} {
    return [linearity_case linearity $name $changes]
}

proc supplysens_run {name changes} {
    return [linearity_case supplysens $name $changes]
}

proc linearity_near {figures name expected {tolerance 0.001}} {
    set value [dict get $figures $name]
    if {abs($value - $expected) > $tolerance} {
        error "$name is $value, by hand $expected"
    }
}

# Icontrol and f of the seven points, in order of Icontrol
proc linearity_points {figures ictl_list f_list {tolerance 0.002}} {
    foreach point {1 2 3 4 5 6 7} ictl $ictl_list f $f_list {
        linearity_near $figures ictl_${point}_ua $ictl $tolerance
        linearity_near $figures f_${point}_mhz $f $tolerance
    }
}

# The point whose distance from the printed line is dev_max_pct
proc linearity_worst_point {figures} {
    set slope [dict get $figures slope_mhz_per_ua]
    set intercept [dict get $figures intercept_mhz]
    set worst 0
    set worst_pct -1
    foreach point {1 2 3 4 5 6 7} {
        set f [dict get $figures f_${point}_mhz]
        set pct [expr {abs($f - $slope * [dict get $figures ictl_${point}_ua] - $intercept) / $f * 100}]
        if {$pct > $worst_pct} {
            set worst $point
            set worst_pct $pct
        }
    }
    linearity_near $figures dev_max_pct $worst_pct 0.002
    return $worst
}

proc linearity_nominal_run {} {
    return [linearity_run nominal {}]
}

# f = 0.25 I MHz, 10 MHz at 40 uA. The top is aimed at 40 x 15.15 / 10 =
# 60.6 uA and runs at 15.15 MHz. The line through the two points nearest
# each target then hits it: 53.332, 46.668, 33.332, 26.668 and 19.8 uA.
# Every point lies on 0.25 MHz/uA through the origin.
test linearity_straight_line_by_hand {
    set figures [linearity_nominal_run]
    linearity_near $figures dev_max_pct 0 0.001
    linearity_near $figures slope_mhz_per_ua 0.25 0.0001
    linearity_near $figures intercept_mhz 0 0.001
    linearity_near $figures f_min_mhz 4.95
    linearity_near $figures f_max_mhz 15.15
    linearity_points $figures {19.8 26.668 33.332 40 46.668 53.332 60.6} \
        {4.95 6.667 8.333 10 11.667 13.333 15.15}
    linearity_near $figures tran_us 2.3813
}

# The testbench's mirror gives 1.023 times its input at 40 uA and 1.00617
# times at 60 uA. The stand-in follows its pin, so against the pin current
# the points still lie on 0.25 MHz/uA through the origin, and the 40 uA
# point reads 40.92 uA and 10.23 MHz.
test linearity_fit_against_the_pin_current {
    set figures [linearity_run mirror {stub_g0 1.023 stub_g1 -0.016833}]
    linearity_near $figures dev_max_pct 0 0.001
    linearity_near $figures slope_mhz_per_ua 0.25 0.0001
    linearity_near $figures intercept_mhz 0 0.001
    linearity_near $figures ictl_4_ua 40.92 0.002
    linearity_near $figures f_4_mhz 10.23 0.0005
}

# Eq. (23): 1 / (2 x 0.4 V x 5 pF) = 2.5e11 Hz/A = 0.25 MHz/uA. Half or
# twice that is far outside 1%.
test linearity_slope_is_icontrol_over_2_vref1_ctot {
    set figures [linearity_nominal_run]
    set by_hand [expr {1e-6 / (2 * 0.4 * 5e-12) / 1e6}]
    set slope [dict get $figures slope_mhz_per_ua]
    if {abs($slope / $by_hand - 1) > 0.01} {
        error "slope_mhz_per_ua is $slope, by eq. (23) $by_hand"
    }
}

# Ctot = 10 pF: 0.125 MHz/uA, 5 MHz at 40 uA. The top is aimed at 121.2 uA
# and the bottom lands at 39.6 uA, next to the 40 uA point: 50.1 ns + 2.35 x
# 200 ns + 3 x 698.74 ns = 2.6163 us in all.
test linearity_slow_clock {
    set figures [linearity_run ctot_10p {stub_ctot 10p}]
    linearity_near $figures dev_max_pct 0 0.001
    linearity_near $figures slope_mhz_per_ua 0.125 0.0001
    linearity_near $figures intercept_mhz 0 0.001
    linearity_points $figures {39.6 40 53.336 66.664 93.336 106.664 121.2} \
        {4.95 5 6.667 8.333 11.667 13.333 15.15}
    linearity_near $figures tran_us 2.6163
}

# f = 0.25 I (1 + 2.56e-5 (I - 40)^2) MHz. 40 uA reads 10 MHz and 60.6 uA
# 15.3146 MHz. The lines through the nearest points give 52.919, 46.553,
# 33.384, 26.592 and 19.590 uA, at 13.2863, 11.6511, 8.3553, 6.6786 and
# 4.9497 MHz. The fit through the seven is 0.25211 MHz/uA and -0.03754 MHz,
# with the points +0.980, +0.182, -0.280, -0.467, -0.409, -0.131 and +0.487%
# off it in order of Icontrol: the lowest point is the worst, just inside 1%.
test linearity_curvature_just_inside_1pct {
    set figures [linearity_run curve_inside {stub_kq 2.56e-5}]
    linearity_near $figures dev_max_pct 0.9801 0.003
    linearity_near $figures slope_mhz_per_ua 0.25211 0.0001
    linearity_near $figures intercept_mhz -0.03754 0.002
    linearity_near $figures f_min_mhz 4.9497
    linearity_near $figures f_max_mhz 15.3146
    expect_equal 1 [linearity_worst_point $figures] "worst point"
    linearity_near $figures tran_us 2.3786
}

# As above with 2.665e-5: the fit is 0.25219 MHz/uA and -0.03900 MHz, and the
# lowest point, 19.581 uA at 4.9497 MHz, is 1.021% above it
test linearity_curvature_just_past_1pct {
    set figures [linearity_run curve_past {stub_kq 2.665e-5}]
    linearity_near $figures dev_max_pct 1.0205 0.003
    linearity_near $figures slope_mhz_per_ua 0.25219 0.0001
    linearity_near $figures intercept_mhz -0.03900 0.002
    linearity_near $figures ictl_1_ua 19.581 0.002
    expect_equal 1 [linearity_worst_point $figures] "worst point"
}

# f = 0.25 I (1 + (-2.26e-5 + 4.52e-6 u) u^2), u = I - 40. The top, the
# second run, reads 15.6033 MHz at 60.6 uA, and the others 13.1277, 11.6362,
# 8.3171, 6.6098 and 4.9036 MHz at 52.253, 46.531, 33.346, 26.822 and 20.479
# uA. The fit is 0.26296 MHz/uA and -0.49129 MHz, and the points lie +0.197,
# +0.727, +0.478, -0.270, -0.930, -0.926 and +1.021% off it: the highest is
# the worst, just past 1%.
test linearity_worst_at_the_highest_point {
    set figures [linearity_run curve_top {stub_kq -2.26e-5 stub_kc 4.52e-6}]
    linearity_near $figures dev_max_pct 1.0212 0.003
    linearity_near $figures slope_mhz_per_ua 0.26296 0.0001
    linearity_near $figures intercept_mhz -0.49129 0.002
    linearity_near $figures f_max_mhz 15.6033
    expect_equal 7 [linearity_worst_point $figures] "worst point"
}

# f = 0.25 I + 1 MHz, 11 MHz at 40 uA. In proportion the top is aimed at
# 40 x 15.15 / 11 = 55.091 uA, which runs at only 14.773 MHz, so it runs
# again on the line through both points, 56.6 uA at 15.15 MHz. The other
# points follow on the same line, down to 4.95 MHz at 15.8 uA: dev 0, 0.25
# MHz/uA and 1 MHz, in 50.1 ns + 2.35 / 11 MHz + 3 x (67.69 + 66.01 + 75.00 +
# 85.71 + 120.00 + 149.99 + 202.02) ns = 2.5630 us.
test linearity_intercept_retries_the_top {
    set figures [linearity_run intercept_up {stub_f0 1e6}]
    linearity_near $figures dev_max_pct 0 0.001
    linearity_near $figures slope_mhz_per_ua 0.25 0.0001
    linearity_near $figures intercept_mhz 1 0.001
    linearity_near $figures f_min_mhz 4.95
    linearity_near $figures f_max_mhz 15.15
    linearity_points $figures {15.8 22.668 29.332 40 42.668 49.332 56.6} \
        {4.95 6.667 8.333 11 11.667 13.333 15.15}
    linearity_near $figures tran_us 2.5630
}

# f = 0.25 I - 1 MHz, 9 MHz at 40 uA. The top, aimed at 67.333 uA,
# overshoots to 15.833 MHz and stays. The bottom lands at 23.8 uA, 4.95 MHz:
# -1 MHz, in 2.3989 us.
test linearity_negative_intercept_overshoots_the_top {
    set figures [linearity_run intercept_down {stub_f0 -1e6}]
    linearity_near $figures dev_max_pct 0 0.001
    linearity_near $figures slope_mhz_per_ua 0.25 0.0001
    linearity_near $figures intercept_mhz -1 0.001
    linearity_near $figures f_min_mhz 4.95
    linearity_near $figures f_max_mhz 15.8333
    linearity_near $figures ictl_7_ua 67.333 0.002
    linearity_near $figures tran_us 2.3989
}

# f = 0.25 I (1 - 6e-6 (I - 40)^3) flattens near 15 MHz. The top stops at
# 14.771 MHz and 66.723 uA after its two retries, and the bottom reads 4.9505
# MHz at 18.720 uA after one. The fit is 0.21315 MHz/uA and 1.22989 MHz,
# with the lowest point 5.445% under it, and f_max_mhz shows the missed
# 15 MHz. Ten points in all, 3.3762 us.
test linearity_clock_short_of_15mhz_says_so {
    set figures [linearity_run flat_top {stub_kc -6e-6}]
    linearity_near $figures dev_max_pct 5.4445 0.005
    linearity_near $figures slope_mhz_per_ua 0.21315 0.0002
    linearity_near $figures intercept_mhz 1.22989 0.003
    linearity_near $figures f_min_mhz 4.9505
    linearity_near $figures f_max_mhz 14.7708
    linearity_near $figures ictl_7_ua 66.723 0.003
    linearity_near $figures tran_us 3.3762
}

# The five summary figures at their failing values
proc linearity_dead {figures} {
    foreach {name value} {dev_max_pct 999 slope_mhz_per_ua 0 intercept_mhz 999
            f_min_mhz 999 f_max_mhz 0} {
        linearity_near $figures $name $value 1e-9
    }
}

# No edge at 40 uA: the sweep ends 2.5 us after EN, on the first of its stops
# every 1.1 x 100 ns from 100 ns that lies past 2.5501 us, 2.630 us, with that
# point at 0 MHz
test linearity_dead_ring_fails_every_figure {
    set figures [linearity_run dead {stub_istop 0}]
    linearity_dead $figures
    linearity_points $figures {0 0 0 0 0 0 40} {0 0 0 0 0 0 0} 1e-9
    linearity_near $figures tran_us 2.6305 0.001
}

# The ring stops above 50 uA, where a faulty discharge switch would lock it:
# the 40 uA point reads 10 MHz and the top point at 60.6 uA has no edge. Its
# step comes at 285.1 ns, and with no edge for 3.9 of its 66 ns periods the
# sweep ends at the first of its stops every 1.1 x 66 ns that lies past
# 542.5 ns, 575.5 ns. The dead point's pin current is read over its last
# 100 ns.
test linearity_ring_dead_at_the_top_fails {
    set figures [linearity_run dead_top {stub_istop 50}]
    linearity_dead $figures
    linearity_points $figures {0 0 0 0 0 40 60.6} {0 0 0 0 0 10 0}
    linearity_near $figures tran_us 0.5755 0.001
}

# Above 50 uA the ring stops 0.6 us after EN. The top point, 60.6 uA from
# 285.1 to 483.1 ns, is measured; the 13.333 MHz point, 53.33 uA from its
# step at 483.1 ns, has its edges at 550.6 and 625.6 ns and none at 700.6 ns,
# so it dies within its measured period, and so does the sweep
test linearity_ring_that_stops_in_a_measured_period_fails {
    set figures [linearity_run late_stop {stub_istop 50 stub_life 0.6}]
    linearity_dead $figures
    linearity_near $figures f_7_mhz 15.15 0.001
}

# Without the driver of CLK only Cload holds it, and ngspice stops at the
# operating point
test linearity_refuses_an_undriven_clk {
    expect_error "*stepping failed*" {linearity_run no_clk {stub_drop Bclk}}
}

# The nominal log with a figure garbled, dropped or repeated, or with a
# failed measure
test linearity_refuses_garbled_output {
    linearity_nominal_run
    set handle [open [file join $::linearity_root linearity nominal ngspice.log] r]
    set log [read $handle]
    close $handle
    set where "garbled linearity log"
    if {![regexp -line {^dev_max_pct = (\S+)$} $log line]} {
        error "the nominal log has no dev_max_pct line"
    }
    expect_error "*dev_max_pct = 0.0x1, which is not a finite number*" {
        nr::spice::figures [string map [list $line "dev_max_pct = 0.0x1"] $log] $::linearity_names $where
    }
    expect_error "*does not print dev_max_pct*" {
        nr::spice::figures [string map [list $line ""] $log] $::linearity_names $where
    }
    expect_error "*prints dev_max_pct twice*" {
        nr::spice::figures [string map [list $line "$line\n$line"] $log] $::linearity_names $where
    }
    expect_error "*reports: Error: measure edge_last*" {
        nr::spice::figures [string map [list $line "Error: measure edge_last (WHEN) : out of interval\n$line"] $log] \
            $::linearity_names $where
    }
}

# The supply bench runs each supply in a transient of its own and measures
# its fifth period after EN: 50.1 ns + 5.35 periods a run. kv = 0.015 with an
# ideal mirror: f = 10 MHz x (1 + 0.015 (VDD - 1.2)), 9.991 MHz at 1.14 V
# and 10.009 MHz at 1.26 V, 40 uA at the pin each time: 1.5 %/V in
# (3 x 50.1 + 5.35 x (100 + 100.090 + 99.910)) ns = 1.7553 us
test supplysens_known_kv {
    set figures [supplysens_run kv_up {stub_kv 0.015}]
    linearity_near $figures f_1v20_mhz 10.0
    linearity_near $figures f_1v14_mhz 9.991
    linearity_near $figures f_1v26_mhz 10.009
    linearity_near $figures ictl_1v14_ua 40 0.0005
    linearity_near $figures pct_per_v 1.5 0.003
    linearity_near $figures abs_pct_per_v 1.5 0.003
    linearity_near $figures tran_us 1.7553 0.002
}

# kv = -0.015: 10.009 MHz at 1.14 V and 9.991 MHz at 1.26 V, -1.5 %/V
test supplysens_falling_supply_sense {
    set figures [supplysens_run kv_down {stub_kv -0.015}]
    linearity_near $figures f_1v14_mhz 10.009
    linearity_near $figures f_1v26_mhz 9.991
    linearity_near $figures pct_per_v -1.5 0.003
    linearity_near $figures abs_pct_per_v 1.5 0.003
}

# kv = 0.0198: +1.98 %/V, just inside 2.0
test supplysens_just_inside_2pct_per_v {
    set figures [supplysens_run inside {stub_kv 0.0198}]
    linearity_near $figures pct_per_v 1.98 0.003
    linearity_near $figures abs_pct_per_v 1.98 0.003
}

# kv = -0.0202: -2.02 %/V, just past 2.0 in magnitude
test supplysens_just_past_2pct_per_v {
    set figures [supplysens_run past {stub_kv -0.0202}]
    linearity_near $figures pct_per_v -2.02 0.003
    linearity_near $figures abs_pct_per_v 2.02 0.003
}

# A mirror whose output rises 5% for each volt on the pin, which sits at
# VDD - 0.5 V: 39.88, 40 and 40.12 uA at the three supplies, so f moves
# 5 %/V with them, while f over the pin current does not move at all
test supplysens_divides_by_the_pin_current {
    set figures [supplysens_run mirror {stub_lambda 0.05}]
    linearity_near $figures ictl_1v14_ua 39.88 0.0005
    linearity_near $figures ictl_1v26_ua 40.12 0.0005
    linearity_near $figures f_1v14_mhz 9.97
    linearity_near $figures f_1v26_mhz 10.03
    linearity_near $figures pct_per_v 0 0.003
}

# The ring stops below 1.15 V: 1.2 V reads 10 MHz in 0.5851 us, 1.14 V has
# no edge until the start limit, on the first of its stops every 110 ns from
# 100 ns past 2.5501 us, 2.630 us, and 1.26 V never runs: 3.2151 us
test supplysens_ring_that_stops_fails {
    set figures [supplysens_run dead_low {stub_vmin 1.15}]
    linearity_near $figures abs_pct_per_v 999 1e-9
    linearity_near $figures pct_per_v 999 1e-9
    linearity_near $figures f_1v20_mhz 10.0
    linearity_near $figures f_1v14_mhz 0 1e-9
    linearity_near $figures f_1v26_mhz 0 1e-9
    linearity_near $figures tran_us 3.2151 0.002
}
