# The clock bench on the mixed netlist, merged against unmerged extraction

source $::nr_root/tools/compare_mixed.tcl

proc compare_mixed_logs {} {
    return [lmap name {merged unmerged} {
        nr::compare::read_log [file join $::nr_root tests cases compare_mixed_$name.txt]
    }]
}

proc compare_mixed_outside {merged unmerged} {
    set names {}
    foreach row [nr::compare::extraction_rows $merged $unmerged] {
        if {[lindex $row end] ne "within"} {
            lappend names [lindex $row 0]
        }
    }
    return $names
}

# The trimmed period in ns and the high time of a log
proc compare_mixed_period {values} {
    return [expr {100.0 / (1 + [dict get $values error_pct] / 100.0)}]
}

proc compare_mixed_high {values} {
    return [expr {[compare_mixed_period $values] * [dict get $values duty_pct] / 100.0}]
}

# A log at the given period and high time, written as error_pct and duty_pct
proc compare_mixed_set_edges {values period high} {
    dict set values error_pct [expr {100.0 * (100.0 / $period - 1)}]
    dict set values duty_pct [expr {100.0 * $high / $period}]
    return $values
}

proc compare_mixed_script {args} {
    return [script_run tools/compare_mixed.tcl {*}$args]
}

test compare_mixed_identical_logs {
    lassign [compare_mixed_logs] merged unmerged
    set rows [nr::compare::extraction_rows $unmerged $unmerged]
    expect_equal {code f_start_mhz period_ns rise_ns fall_ns high_ns} [lmap row $rows {lindex $row 0}] "figures"
    expect_equal {} [compare_mixed_outside $unmerged $unmerged] "figures outside"
    expect_equal {} [compare_mixed_outside $merged $unmerged] "figures outside for the case logs"
}

# The period through error_pct, 0.049% and 0.051% longer and shorter. The
# duty moves with it so that the high time stays where it was.
test compare_mixed_period_tolerance_edges {
    lassign [compare_mixed_logs] merged unmerged
    set period [compare_mixed_period $unmerged]
    set high [compare_mixed_high $unmerged]
    foreach {factor outside} {1.00049 {} 1.00051 period_ns 0.99951 {} 0.99949 period_ns} {
        set shifted [compare_mixed_set_edges $merged [expr {$period * $factor}] $high]
        expect_equal $outside [compare_mixed_outside $shifted $unmerged] "outside at $factor"
    }
}

test compare_mixed_start_frequency_tolerance_edges {
    lassign [compare_mixed_logs] merged unmerged
    set start [dict get $unmerged f_start_mhz]
    foreach {factor outside} {1.00049 {} 1.00051 f_start_mhz 0.99951 {} 0.99949 f_start_mhz} {
        dict set merged f_start_mhz [expr {$start * $factor}]
        expect_equal $outside [compare_mixed_outside $merged $unmerged] "outside at $factor"
    }
}

# 9 ps and 11 ps on either side of the unmerged edge
test compare_mixed_edge_tolerance_edges {
    lassign [compare_mixed_logs] merged unmerged
    foreach name {rise_ns fall_ns} {
        set edge [dict get $unmerged $name]
        foreach {offset outside} [list 0.009 {} 0.011 $name -0.009 {} -0.011 $name] {
            set shifted $merged
            dict set shifted $name [expr {$edge + $offset}]
            expect_equal $outside [compare_mixed_outside $shifted $unmerged] "outside at $name $offset"
        }
    }
}

# The same period, with the duty moving the high time by 9 ps and 11 ps
test compare_mixed_high_time_through_duty {
    lassign [compare_mixed_logs] merged unmerged
    set period [compare_mixed_period $unmerged]
    set high [compare_mixed_high $unmerged]
    foreach {offset outside} {0.009 {} 0.011 high_ns -0.009 {} -0.011 high_ns} {
        set shifted [compare_mixed_set_edges $merged $period [expr {$high + $offset}]]
        expect_equal $outside [compare_mixed_outside $shifted $unmerged] "outside at $offset ns"
    }
}

test compare_mixed_other_code {
    lassign [compare_mixed_logs] merged unmerged
    foreach code {22 24} {
        dict set merged code $code
        expect_equal code [compare_mixed_outside $merged $unmerged] "outside at code $code"
    }
}

test compare_mixed_refuses_missing_figures {
    lassign [compare_mixed_logs] merged unmerged
    foreach {name pattern} {duty_pct "*merged log has no duty_pct*" error_pct "*merged log has no error_pct*"} {
        set short $merged
        dict unset short $name
        expect_error $pattern {nr::compare::extraction_rows $short $unmerged}
    }
    foreach name {duty_pct error_pct} {
        set short $unmerged
        dict unset short $name
        expect_error "*unmerged log has no $name*" {nr::compare::extraction_rows $merged $short}
    }
    dict unset unmerged f_start_mhz
    expect_error "*has no f_start_mhz*" {nr::compare::extraction_rows $merged $unmerged}
}

# The clock comparison's own figures are back in place after a refusal
test compare_mixed_restores_clock_figures {
    set before $nr::compare::figures
    lassign [compare_mixed_logs] merged unmerged
    dict unset merged duty_pct
    catch {nr::compare::extraction_rows $merged $unmerged}
    expect_equal $before $nr::compare::figures "clock figures"
    expect_equal error_pct [lindex $nr::compare::figures 4] "second clock figure"
}

test compare_mixed_refuses_garbled_log {
    expect_error "*duty_pct = 4.99.8e+01 is not a number*" {
        nr::compare::read_log [file join $::nr_root tests cases compare_mixed_garbled.txt]
    }
}

# The script passes the case logs, and ends with status 1 on a missing or
# garbled figure and 2 without two logs
test compare_mixed_script_exit_status {
    set cases [file join $::nr_root tests cases]
    lassign [compare_mixed_script $cases/compare_mixed_merged.txt $cases/compare_mixed_unmerged.txt] code output
    if {$code != 0 || [llength [regexp -all -inline {\| within \|} $output]] != 6} {
        error "status $code: $output"
    }
    foreach {log pattern} {
        compare_mixed_no_duty.txt "*merged log has no duty_pct*"
        compare_mixed_no_error.txt "*merged log has no error_pct*"
        compare_mixed_garbled.txt "*is not a number*"
    } {
        lassign [compare_mixed_script $cases/$log $cases/compare_mixed_unmerged.txt] code output
        if {$code != 1 || ![string match $pattern $output]} {
            error "$log ended with status $code: $output"
        }
    }
    lassign [compare_mixed_script $cases/compare_mixed_unmerged.txt $cases/compare_mixed_no_duty.txt] code output
    if {$code != 1 || ![string match "*unmerged log has no duty_pct*" $output]} {
        error "an unmerged log without duty_pct ended with status $code: $output"
    }
    lassign [compare_mixed_script $cases/compare_mixed_merged.txt] code output
    expect_equal 2 $code "status with one log"
}
