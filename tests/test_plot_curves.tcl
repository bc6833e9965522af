# SVG trim and control curves of tools/plot_curves.tcl, drawn from the
# hand-written logs tests/cases/plot_*.out
#
# The plot area runs from x = 70 to 620 and from y = 360 (bottom) to 40 px,
# so a point lands at
#   px = 70 + (x - x_low) / (x_high - x_low) * 550
#   py = 360 - (y - y_low) / (y_high - y_low) * 320
# printed with one decimal.

set plot_root [file join $::nr_root build tests plot_curves]
file delete -force $plot_root
file mkdir $plot_root

proc plot_case {name} {
    return [file join $::nr_root tests cases $name]
}

# Draws a plot into build/tests/plot_curves/NAME.svg and returns its text
proc plot_run {name kind args} {
    set out [file join $::plot_root $name.svg]
    file delete $out
    exec tclsh [file join $::nr_root tools plot_curves.tcl] $kind $out {*}$args
    if {![file isfile $out]} {
        error "no $out"
    }
    set handle [open $out r]
    set text [read $handle]
    close $handle
    return $text
}

# The run must exit 1 with a message matching the pattern and leave neither
# the plot nor its temporary file behind
proc plot_fails {pattern name kind args} {
    set out [file join $::plot_root $name.svg]
    file delete $out
    set status [catch {exec tclsh [file join $::nr_root tools plot_curves.tcl] $kind $out {*}$args} message]
    if {!$status} {
        error "no error, expected one matching '$pattern'"
    }
    if {[lrange $::errorCode 0 0] ne "CHILDSTATUS" || [lindex $::errorCode 2] != 1} {
        error "exit status is '$::errorCode', expected CHILDSTATUS 1"
    }
    if {![string match -nocase $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
    if {[file exists $out]} {
        error "$out is written"
    }
    if {[llength [glob -nocomplain -directory $::plot_root $name.svg.*]]} {
        error "a temporary file of $name.svg is left"
    }
}

proc plot_trim_pair {name} {
    return [plot_run $name trim tt=[plot_case plot_trim_tt.out] ss_cold=[plot_case plot_trim_ss_cold.out]]
}

proc plot_control_pair {name} {
    return [plot_run $name control tt=[plot_case plot_control_tt.out] ss_cold=[plot_case plot_control_ss_cold.out]]
}

# Codes 0 to 63 and 6.8 to 12.183 MHz round out to 0..70 in steps of 10 and
# 6..13 MHz in steps of 1. Code 35 of tt, 9.5 MHz, lands at
# 70 + 35 / 70 * 550 = 345.0 and 360 - 3.5 / 7 * 320 = 200.0, and its code
# 0, 12.183 MHz, at 70.0 and 360 - 6.183 / 7 * 320 = 77.3.
test plot_trim_two_corners {
    set svg [plot_trim_pair trim]
    set polylines [regexp -all -inline {<polyline points="([^"]*)"[^>]*stroke="(#[0-9a-f]+)"} $svg]
    expect_equal 2 [expr {[llength $polylines] / 3}] "polyline count"
    lassign $polylines -> tt_points tt_colour -> ss_points ss_colour
    expect_equal {70.0,77.3 77.9,82.7 345.0,200.0 565.0,289.8} $tt_points "tt points"
    expect_equal 3 [llength $ss_points] "ss_cold point count"
    expect_equal #1f77b4 $tt_colour "tt colour"
    expect_equal #d62728 $ss_colour "ss_cold colour"
    foreach text {tt ss_cold {Trim code} {Frequency (MHz)} 0 70 6 13} {
        if {[string first ">$text</text>" $svg] < 0} {
            error "no text '$text'"
        }
    }
    if {[string first {<circle cx="345.0" cy="200.0" r="2"/>} $svg] < 0} {
        error "no marker at 345.0, 200.0"
    }
}

test plot_trim_same_input_same_bytes {
    expect_equal [plot_trim_pair trim] [plot_trim_pair trim_again] "second plot"
}

# 20 to 60 uA rounds out to 20..60 in steps of 5. The fitted lines reach
# 0.2375 x 60 + 0.25 = 14.5 MHz and 0.2125 x 20 + 0.3 = 4.55 MHz, and the
# points 4.5 MHz, so 4..16 MHz in steps of 2. Point 2 of tt, 10 MHz at
# 40 uA, lands at 70 + 20 / 40 * 550 = 345.0 and 360 - 6 / 12 * 320 = 200.0.
# Its line runs from 5 MHz at 20 uA, 360 - 1 / 12 * 320 = 333.3, to
# 14.5 MHz at 60 uA, 360 - 10.5 / 12 * 320 = 80.0.
test plot_control_two_corners {
    set svg [plot_control_pair control]
    set fits [regexp -all -inline {<line [^>]*stroke="#[0-9a-f]+" stroke-width="1"/>} $svg]
    expect_equal 2 [llength $fits] "fitted line count"
    expect_equal {<line x1="70.0" y1="333.3" x2="620.0" y2="80.0" stroke="#1f77b4" stroke-width="1"/>} \
        [lindex $fits 0] "tt fitted line"
    if {[string first {<circle cx="345.0" cy="200.0" r="3"/>} $svg] < 0} {
        error "no marker at 345.0, 200.0"
    }

    # three points per corner and one in each legend entry
    expect_equal 8 [regexp -all {<circle } $svg] "circle count"
    expect_equal 0 [regexp -all {<polyline } $svg] "polyline count"
    foreach text {tt ss_cold {Icontrol (uA)} {Frequency (MHz)} 20 60 4 16} {
        if {[string first ">$text</text>" $svg] < 0} {
            error "no text '$text'"
        }
    }
}

test plot_garbled_value_fails {
    plot_fails "*plot_trim_garbled.out line 6*f_3_mhz = 1x2*" garbled trim \
        tt=[plot_case plot_trim_garbled.out]
}

test plot_garbled_value_among_good_logs_fails {
    plot_fails "*plot_trim_garbled.out line 6*" garbled_second trim \
        tt=[plot_case plot_trim_tt.out] ss_cold=[plot_case plot_trim_garbled.out]
}

test plot_missing_log_fails {
    plot_fails "*plot_no_such.out does not exist*" missing trim \
        tt=[plot_case plot_trim_tt.out] ss_cold=[plot_case plot_no_such.out]
}

test plot_control_ictl_without_f_fails {
    plot_fails "*plot_control_lone_ictl.out*ictl_3_ua without f_3_mhz*" lone_ictl control \
        tt=[plot_case plot_control_lone_ictl.out]
}

test plot_trim_one_code_fails {
    plot_fails "*plot_trim_one_code.out prints 1 of f_0_mhz to f_63_mhz*" one_code trim \
        tt=[plot_case plot_trim_one_code.out]
}

test plot_unknown_kind_fails {
    plot_fails "*unknown kind 'sweep'*" unknown sweep tt=[plot_case plot_trim_tt.out]
}

test plot_argument_without_corner_fails {
    plot_fails "*is not CORNER=LOG*" no_corner trim [plot_case plot_trim_tt.out]
}

test plot_without_logs_fails {
    plot_fails "*usage*" no_logs trim
}
