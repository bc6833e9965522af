# Comparison of the one-transient benches with the reference bench

source $::nr_root/tools/compare_clock.tcl

proc compare_logs {} {
    return [lmap name {reference clock tracking} {
        nr::compare::read_log [file join $::nr_root tests cases compare_$name.txt]
    }]
}

proc compare_outside {reference clock tracking} {
    set names {}
    foreach row [nr::compare::rows $reference $clock $tracking] {
        if {[lindex $row end] ne "within"} {
            lappend names [lindex $row 0]
        }
    }
    return $names
}

# Every figure of the case logs lies within its tolerance
test compare_clock_within {
    expect_equal {} [compare_outside {*}[compare_logs]] "figures outside"
}

# error_pct -0.52 against -0.569 (0.049 apart) and -0.571 (0.051 apart), on
# either side of the reference
test compare_clock_absolute_tolerance_edges {
    lassign [compare_logs] reference clock tracking
    foreach {value outside} {-0.569 {} -0.571 error_pct -0.471 {} -0.469 error_pct} {
        dict set clock error_pct $value
        expect_equal $outside [compare_outside $reference $clock $tracking] "outside at $value"
    }
}

# rise_ns 0.456 against 1.019 and 1.021 times it, and below it
test compare_clock_relative_tolerance_edges {
    lassign [compare_logs] reference clock tracking
    foreach {factor outside} {1.019 {} 1.021 rise_ns 0.981 {} 0.979 rise_ns} {
        dict set clock rise_ns [expr {0.456 * $factor}]
        expect_equal $outside [compare_outside $reference $clock $tracking] "outside at $factor"
    }
}

# Another code, and a 15 MHz figure 0.11 off, each fail alone
test compare_clock_code_and_tracking {
    lassign [compare_logs] reference clock tracking
    dict set clock code 24
    expect_equal code [compare_outside $reference $clock $tracking] "outside"
    lassign [compare_logs] reference clock tracking
    dict set tracking error_15mhz_pct -0.59
    expect_equal error_15mhz_pct [compare_outside $reference $clock $tracking] "outside"
}

test compare_clock_refuses_missing_and_garbled_logs {
    lassign [compare_logs] reference clock tracking
    dict unset tracking error_15mhz_pct
    expect_error "*tracking log has no error_15mhz_pct*" {nr::compare::rows $reference $clock $tracking}
    expect_error "*cannot read*" {nr::compare::read_log [file join $::nr_root tests cases no_such.txt]}
    set path [file join $::nr_root build tests compare_garbled.log]
    file mkdir [file dirname $path]
    nr::spice::write_file $path "duty_pct = 4x.9\n"
    expect_error "*is not a number*" {nr::compare::read_log $path}
    nr::spice::write_file $path "duty_pct = 49.9\nduty_pct = 49.9\n"
    expect_error "*prints duty_pct twice*" {nr::compare::read_log $path}
}

# The script fails when a figure lies outside, and prints the table
test compare_clock_script_exit_status {
    set cases [file join $::nr_root tests cases]
    set status [catch {exec tclsh $::nr_root/tools/compare_clock.tcl $cases/compare_reference.txt \
        $cases/compare_clock.txt $cases/compare_tracking.txt} output]
    if {$status || ![string match "*| error_pct |*within*" $output]} {
        error "status $status: $output"
    }
    set status [catch {exec tclsh $::nr_root/tools/compare_clock.tcl $cases/compare_reference.txt \
        $cases/compare_reference.txt $cases/compare_clock.txt} output]
    if {!$status} {
        error "a tracking log without error_15mhz_pct passed: $output"
    }
}

# The short trim set against the full sweep

source $::nr_root/tools/compare_trim.tcl

proc compare_trim_verdict {step_short step_long reversals_short reversals_long} {
    set row [nr::compare::trim_row tt [dict create step_max_pct $step_short reversals $reversals_short] \
        [dict create step_max_pct $step_long reversals $reversals_long]]
    return [lindex $row end]
}

# 0.049% apart agrees and 0.051% differs, with either set the larger
test compare_trim_step_tolerance_edges {
    foreach {short long verdict} {0.971 1.020 agree 0.971 1.022 DIFFER 1.020 0.971 agree 1.022 0.971 DIFFER} {
        expect_equal $verdict [compare_trim_verdict $short $long 0 0] "verdict at $short and $long"
    }
}

# A reversal of the full sweep that the short set misses differs; one that
# the short set sees too agrees
test compare_trim_missed_reversal {
    expect_equal DIFFER [compare_trim_verdict 0.971 0.971 0 1] "missed reversal"
    expect_equal agree [compare_trim_verdict 0.971 0.971 1 1] "seen reversal"
}

test compare_trim_refuses_missing_figures {
    expect_error "*long log of tt has no reversals*" {
        nr::compare::trim_row tt [dict create step_max_pct 0.97 reversals 0] [dict create step_max_pct 0.97]
    }
}

# The script prints a row for each corner and fails once one differs
test compare_trim_script_exit_status {
    set cases [file join $::nr_root tests cases]
    set status [catch {exec tclsh $::nr_root/tools/compare_trim.tcl tt $cases/compare_trim_short.txt \
        $cases/compare_trim_long.txt ss_cold $cases/compare_trim_short.txt $cases/compare_trim_long.txt} output]
    if {$status || [llength [regexp -all -inline {\| agree \|} $output]] != 2} {
        error "status $status: $output"
    }
    set status [catch {exec tclsh $::nr_root/tools/compare_trim.tcl tt $cases/compare_trim_short.txt \
        $cases/compare_clock.txt} output]
    if {!$status} {
        error "a long log without step_max_pct passed: $output"
    }
    catch {exec tclsh $::nr_root/tools/compare_trim.tcl tt $cases/compare_trim_short.txt} output options
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS" || [lindex $code 2] != 2} {
        error "a corner without its long log ended with '$code'"
    }
}
