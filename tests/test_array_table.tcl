# The stage array's capacitance table from the capacitance bench's logs

source $::nr_root/tools/array_table.tcl

set array_table_cases [file join $::nr_root tests cases]
set array_table_scratch [file join $::nr_root build tests array_table]
file delete -force $array_table_scratch
file mkdir $array_table_scratch

proc array_table_logs {{edits {}}} {
    set logs {}
    foreach corner {tt ss_cold ff_hot} {
        dict set logs $corner [file join $::array_table_cases array_log_$corner.txt]
    }
    return [dict merge $logs $edits]
}

# Three bits, so the codes are 0, 1, 2, 3, 4 and 7
proc array_table_text {{logs {}} {params array_stage.params} {run "scratch run"}} {
    if {$logs eq ""} {
        set logs [array_table_logs]
    }
    return [nr::arraytable::text $run [file join $::array_table_cases $params] $logs 3]
}

# The tt log with one line replaced, written to the scratch folder
proc array_table_edited {name old new} {
    set text [case_text tests cases array_log_tt.txt]
    if {[string first $old $text] < 0} {
        error "array_log_tt.txt has no line '$old'"
    }
    set path [file join $::array_table_scratch $name.log]
    nr::spice::write_file $path [string map [list $old $new] $text]
    return $path
}

# Stage offsets of +0.6, -0.2, +0.1 and +0.3 fF at tt give a mean 0.2 fF over
# each code's base, +1.0, +0.2, -0.4, +0.2 at ss_cold 0.25 fF, and -0.1,
# -0.1, -0.1, +0.7 at ff_hot 0.1 fF. The tt log prints stage 1 at code 0
# twice, and the last value counts.
test array_table_means_per_code {
    set text [array_table_text]
    set table [apply [list {} $text]]
    expect_equal {scratch run} [dict get $table run] "run"
    expect_equal {2.75 37.000 3} [list [dict get $table unit_side] [dict get $table c0_height] [dict get $table bits]] \
        "unit, C0 height and bits"
    expect_equal {0 100.20 1 110.20 2 121.20 3 131.20 4 142.20 7 173.20} [dict get $table corners tt] "tt"
    expect_equal {0 108.25 1 119.25 2 130.75 3 141.75 4 153.25 7 186.25} [dict get $table corners ss_cold] "ss_cold"
    expect_equal {0 92.10 1 101.10 2 111.10 3 120.10 4 130.10 7 159.10} [dict get $table corners ff_hot] "ff_hot"

    # the sizing reads it back
    set path [file join $::array_table_scratch table.tcl]
    nr::spice::write_file $path $text
    expect_equal [dict get $table corners] [dict get [nr::array::read_table $path] corners] "table as the sizing reads it"
}

test array_table_refuses_a_log_without_a_code {
    expect_error "*the tt log *array_log_no_code.txt has no stage_c1_code4_ff*" {
        array_table_text [array_table_logs [list tt $array_table_cases/array_log_no_code.txt]]
    }
}

test array_table_refuses_a_log_without_a_stage {
    expect_error "*the ss_cold log *array_log_no_stage.txt has no stage_c3_code0_ff*" {
        array_table_text [array_table_logs [list ss_cold $array_table_cases/array_log_no_stage.txt]]
    }
}

test array_table_refuses_a_garbled_value {
    expect_error "*array_log_garbled.txt: 'stage_c2_code3_ff' reads '1.3080000000e+02x', not a number*" {
        array_table_text [array_table_logs [list ff_hot $array_table_cases/array_log_garbled.txt]]
    }
}

# nan and inf pass Tcl's own test for a double
test array_table_refuses_a_value_that_is_not_finite {
    foreach value {nan inf -inf} {
        set path [array_table_edited not_finite "stage_c2_code3_ff = 1.3080000000e+02" "stage_c2_code3_ff = $value"]
        expect_error "*not_finite.log: 'stage_c2_code3_ff' reads '$value', not a number*" \
            [list array_table_text [array_table_logs [list tt $path]]]
    }
}

# A capacitance must be above zero: 0.01 fF is taken, 0 and -0.01 fF are not
test array_table_capacitance_just_above_zero {
    set line "stage_c4_code7_ff = 1.7330000000e+02"
    set path [array_table_edited small $line "stage_c4_code7_ff = 0.01"]
    set table [apply [list {} [array_table_text [array_table_logs [list tt $path]]]]]
    expect_equal 129.88 [dict get $table corners tt 7] "mean at code 7 with one stage at 0.01 fF"
    foreach value {0 -0.01} {
        set path [array_table_edited small $line "stage_c4_code7_ff = $value"]
        expect_error "*stage_c4_code7_ff is $value fF, not a capacitance*" [list array_table_text [array_table_logs [list tt $path]]]
    }
}

test array_table_refuses_a_missing_log {
    expect_error "*cannot read $array_table_cases/array_log_nokit.txt*" {
        array_table_text [array_table_logs [list tt $array_table_cases/array_log_nokit.txt]]
    }
}

test array_table_refuses_a_missing_corner {
    expect_error "*no log for corner ff_hot*" {
        array_table_text [dict remove [array_table_logs] ff_hot]
    }
    expect_error "*no log for corner tt*" {
        array_table_text [dict remove [array_table_logs] tt]
    }
}

test array_table_refuses_an_unknown_corner {
    expect_error "*unknown corner 'ff_cold', the locked corners are tt, ss_cold, ff_hot*" {
        array_table_text [array_table_logs [list ff_cold $array_table_cases/array_log_ff_hot.txt]]
    }
}

test array_table_refuses_an_empty_run_name {
    foreach run [list "" "   "] {
        expect_error "*the run that made the logs has no name*" [list array_table_text {} array_stage.params $run]
    }
}

test array_table_refuses_a_params_file_without_the_stage_array {
    expect_error "*array_no_stage.params has no nr_caparray_stage entry*" {array_table_text {} array_no_stage.params}
    expect_error "*the nr_caparray_stage entry has no fixed*" {array_table_text {} array_no_fixed.params}
    expect_error "*the nr_caparray_stage entry's fixed row has no height*" {array_table_text {} array_no_height.params}
    expect_error "*cannot read *array_nokit.params*" {array_table_text {} array_nokit.params}
}

test array_table_refuses_a_garbled_height {
    expect_error "*the nr_caparray_stage entry's fixed height is '37,0', not a length in um*" {
        array_table_text {} array_bad_height.params
    }
}

# From the command line: a missing log stops it with an error and no table
test array_table_command_fails_on_a_missing_log {
    set logs [array_table_logs [list tt $array_table_cases/array_log_nokit.txt]]
    set arguments [lmap {corner path} $logs {string cat $corner = $path}]
    set status [catch {exec tclsh $::nr_root/tools/array_table.tcl run $array_table_cases/array_stage.params {*}$arguments} output]
    if {!$status} {
        error "the tool ended without an error"
    }
    if {![string match "*cannot read *array_log_nokit.txt*" $output] || [string match "*return*" $output]} {
        error "the tool gave '$output'"
    }
}
