# The whole sizing run, and Tswitch at tt worked by hand

set out [file join $::nr_root build tests sizing]
file delete -force $out
if {[catch {nr::sizing::run $::nr_root $out} sizing_run]} {
    set sizing_run [list error $sizing_run]
}

proc sizing_result {} {
    if {[lindex $::sizing_run 0] eq "error"} {
        error "the sizing run failed: [lindex $::sizing_run 1]"
    }
    return $::sizing_run
}

test sizing_tswitch_at_tt_by_hand {
    lassign [sizing_result] table opchecks
    expect_equal nr_pair_l [dict get $table devices pair] "pair"

    # The tt fit of nr_pair_l is about n = 1.161 and 152 nA a square, and
    # W/L = 64. At 10 MHz each device carries 10.0 uA at balance, so
    # IC = 10.0 uA / (152 nA x 64) = 1.03 and
    # gm = 10.0 uA / (1.161 x 25.86 mV) x (1 - e^-1.01) / 1.01 = 209 uS.
    # gm0 = gm / 2 = 105 uS, and Tswitch = 1.25 pF / 105 uS = 11.9 ns.
    set fit [dict get $table facts tt fits nr_pair_l]
    if {abs([dict get $fit n] - 1.161) > 0.01 || abs([dict get $fit is] / 152e-9 - 1) > 0.02} {
        error "the tt fit moved to n = [dict get $fit n], is = [dict get $fit is], so the hand figures no longer apply"
    }
    set tswitch [dict get $table corner tt at10 tswitch]
    if {abs($tswitch / 11.9e-9 - 1) > 0.02} {
        error "Tswitch at tt and 10 MHz is $tswitch, by hand 11.9 ns"
    }

    # and from the gm0 that ngspice gives in the same run
    foreach record [dict get $opchecks tt] {
        if {[dict get $record name] eq "gm0_10"} {
            set measured [expr {[dict get $table corner tt cstage] / [dict get $record measured]}]
            if {abs($measured / 11.9e-9 - 1) > 0.05} {
                error "Tswitch from the ngspice gm0 is $measured, by hand 11.9 ns"
            }
        }
    }
}

# Jitter terms at tt by other routes than the code's
test sizing_jitter_by_hand {
    lassign [sizing_result] table opchecks
    set jitter [dict get $table jitter]

    # VREF1: sqrt(kT / 2 pF) / 0.4 V = sqrt(4.144e-21 / 2e-12) / 0.4 = 114 ppm
    if {abs([dict get $jitter vref1] - 113.8) > 0.5} {
        error "VREF1 term [dict get $jitter vref1] ppm, by hand 113.8 ppm"
    }

    # Eq. (19) with Tswitch = C/gm0 reduces to sqrt(2 kT gamma / (n C)) / VREF1
    set kt [expr {1.380649e-23 * 300.15}]
    set gamma [dict get $jitter pair_gamma]
    set reduced [expr {1e6 * sqrt(2 * $kt * $gamma / (4 * [dict get $table corner tt cstage])) / 0.4}]
    if {abs([dict get $jitter pair] / $reduced - 1) > 1e-6} {
        error "pair term [dict get $jitter pair] ppm, reduced form $reduced ppm"
    }
}

# 40 + 80 + 40 + 5.0 + 5 + 12 + 10 = 192 uA
test sizing_supply_by_hand {
    lassign [sizing_result] table opchecks
    set total [dict get $table supply total]
    if {abs($total - 192.0e-6) > 0.1e-6} {
        error "supply current $total, by hand 192 uA"
    }
}

# Watchdog at tt and 10 MHz. With Cwd = units x 10.4 fF, the timeout is
# about Cwd Vm / I at Vm/2, and T = 4 VREF1 Cstage / Irail = 4 x 0.4 V x
# 1.25 pF / 20 uA = 100 ns.
test sizing_watchdog_at_tt_by_hand {
    lassign [sizing_result] table opchecks
    set watchdog [dict get $table watchdog]
    set units [dict get $watchdog units]
    set row [dict get $watchdog corner tt]
    set point [dict get $row at10]

    set cwd [expr {$units * 10.397e-15}]
    if {abs([dict get $row cwd] / $cwd - 1) > 1e-3} {
        error "Cwd [dict get $row cwd], by hand $cwd"
    }
    set timeout [expr {$cwd * [dict get $row vm] / [dict get $point mid_current]}]
    if {abs([dict get $point timeout] / $timeout - 1) > 0.01} {
        error "timeout [dict get $point timeout], by hand $timeout"
    }
    if {abs([dict get $point period] / 100e-9 - 1) > 0.01} {
        error "period [dict get $point period], by hand 100 ns"
    }

    # the nearest whole unit is within half a unit of 2.5 periods
    set periods [dict get $point periods]
    if {abs($periods - 2.5) > 0.5 * $periods / $units} {
        error "$units units give $periods periods, more than half a unit from 2.5"
    }

    set line "    watchdog {w 1.25 l 1 units $units}"
    if {$line ni [split [nr::report::sizes $table] \n]} {
        error "sizes.tcl has no line '$line'"
    }
}
