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

    # The stage capacitance at tt is C(25) of the array's table, 995.38 +
    # 10.30 + 87.72 + 175.46 = 1268.86 fF (C0, d0, d3 and d4; the sizing's
    # unit and C0 height are the table's own), and the node's Cpar of about
    # 99.3 fF: 1.368 pF. Icontrol = 8 x 0.4 V x 1.368 pF / (100 - 0.38 ns)
    # = 43.9 uA. The tt fit of nr_pair_l is about n = 1.161 and 152 nA a
    # square, and W/L = 64. Each device carries 11.0 uA at balance, so
    # IC = 11.0 uA / (152 nA x 64) = 1.13 and
    # gm = 11.0 uA / (1.161 x 25.86 mV) x (1 - e^-1.063) / 1.063 = 225 uS.
    # gm0 = gm / 2 = 113 uS, and Tswitch = 1.368 pF / 113 uS = 12.1 ns.
    set fit [dict get $table facts tt fits nr_pair_l]
    if {abs([dict get $fit n] - 1.161) > 0.01 || abs([dict get $fit is] / 152e-9 - 1) > 0.02} {
        error "the tt fit moved to n = [dict get $fit n], is = [dict get $fit is], so the hand figures no longer apply"
    }
    set cpar [dict get $table corner tt cpar]
    if {abs($cpar / 99.3e-15 - 1) > 0.02} {
        error "Cpar at tt moved to $cpar, so the hand figures no longer apply"
    }
    expect_equal {2.75 37.0 25} [list [dict get $table capacitor unit_side] [dict get $table capacitor c0_height] \
        [dict get $table capacitor default]] "unit, C0 height and default code"
    if {abs([dict get $table corner tt cstage] / 1.368e-12 - 1) > 0.002} {
        error "Cstage at tt is [dict get $table corner tt cstage], by hand 1.368 pF"
    }
    if {abs([dict get $table icontrol] / 43.9e-6 - 1) > 0.002} {
        error "Icontrol is [dict get $table icontrol], by hand 43.9 uA"
    }
    set tswitch [dict get $table corner tt at10 tswitch]
    if {abs($tswitch / 12.1e-9 - 1) > 0.02} {
        error "Tswitch at tt and 10 MHz is $tswitch, by hand 12.1 ns"
    }

    # and from the gm0 that ngspice gives in the same run
    foreach record [dict get $opchecks tt] {
        if {[dict get $record name] eq "gm0_10"} {
            set measured [expr {[dict get $table corner tt cstage] / [dict get $record measured]}]
            if {abs($measured / 12.1e-9 - 1) > 0.05} {
                error "Tswitch from the ngspice gm0 is $measured, by hand 12.1 ns"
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

# Reference, tails, comparators, string, logic, load and chain:
# 43.9 + 87.9 + 40 + 5.0 + 5 + 12 + 10 = 203.8 uA
test sizing_supply_by_hand {
    lassign [sizing_result] table opchecks
    set total [dict get $table supply total]
    if {abs($total - 203.8e-6) > 0.1e-6} {
        error "supply current $total, by hand 203.8 uA"
    }
}

# Watchdog at tt and 10 MHz. With Cwd = units x 11.784 fF (2.75 um units:
# 1.5 x 7.5625 + 0.16 x 2.75), the timeout is about Cwd Vm / I at Vm/2, and
# T = 4 VREF1 Cstage / Irail = 4 x 0.4 V x 1.368 pF / 20 uA = 109.45 ns.
test sizing_watchdog_at_tt_by_hand {
    lassign [sizing_result] table opchecks
    set watchdog [dict get $table watchdog]
    set units [dict get $watchdog units]
    set row [dict get $watchdog corner tt]
    set point [dict get $row at10]

    set cwd [expr {$units * 11.784e-15}]
    if {abs([dict get $row cwd] / $cwd - 1) > 1e-3} {
        error "Cwd [dict get $row cwd], by hand $cwd"
    }
    set timeout [expr {$cwd * [dict get $row vm] / [dict get $point mid_current]}]
    if {abs([dict get $point timeout] / $timeout - 1) > 0.01} {
        error "timeout [dict get $point timeout], by hand $timeout"
    }
    if {abs([dict get $point period] / 109.45e-9 - 1) > 0.002} {
        error "period [dict get $point period], by hand 109.45 ns"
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
