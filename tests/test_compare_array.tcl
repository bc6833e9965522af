# The sizing's model of the stage array against the redrawn array's bench

source $::nr_root/tools/compare_array.tcl

proc compare_array_case {name} {
    return [file join $::nr_root tests cases compare_array_$name]
}

proc compare_array_inputs {} {
    set model [nr::comparearray::read_model [compare_array_case table.tcl]]
    set logs {}
    foreach corner {tt ss_cold ff_hot} {
        dict set logs $corner [compare_array_case $corner.txt]
    }
    return [list $model [nr::comparearray::read_benches $logs]]
}

# The model set to a factor times the bench mean at one corner and code
proc compare_array_scale {model benches corner code factor} {
    set means [nr::arraytable::corner_row [dict get $benches $corner] 6 $corner]
    dict set model $corner $code [expr {[dict get $means $code] * $factor}]
    return $model
}

# Figures past the limit and the worst line of one corner
proc compare_array_report {model benches corner} {
    lassign [nr::comparearray::report [nr::comparearray::rows $model $benches]] text past
    foreach line [split $text \n] {
        if {[regexp "^$corner\\s+worst at code\\s+(\\d+):.* (\\S+)%\$" $line -> code percent]} {
            return [list $past $code $percent]
        }
    }
    error "no worst line for $corner in: $text"
}

proc compare_array_write {name text} {
    set path [file join $::nr_root build tests $name]
    file mkdir [file dirname $path]
    nr::spice::write_file $path $text
    return $path
}

# The tt case log with one edit, a pair of text and its replacement
proc compare_array_edit_log {name edit} {
    set text [case_text tests cases compare_array_tt.txt]
    if {[string first [lindex $edit 0] $text] < 0} {
        error "the tt case log has no '[lindex $edit 0]'"
    }
    return [compare_array_write compare_array_$name.log [string map $edit $text]]
}

proc compare_array_model_file {name model} {
    return [compare_array_write $name "return [list [list previous [list model $model]]]\n"]
}

proc compare_array_run {table logs} {
    set arguments [list $table]
    dict for {corner path} $logs {
        lappend arguments $corner=$path
    }
    set status [catch {exec tclsh $::nr_root/tools/compare_array.tcl {*}$arguments} output options]
    set code [expr {$status ? [dict get $options -errorcode] : {}}]
    if {$status && [lindex $code 0] ne "CHILDSTATUS"} {
        error "could not run: $output"
    }
    return [list [expr {$status ? [lindex $code 2] : 0}] $output]
}

proc compare_array_case_logs {} {
    return [dict create tt [compare_array_case tt.txt] ss_cold [compare_array_case ss_cold.txt] \
        ff_hot [compare_array_case ff_hot.txt]]
}

# The script ends with status 1 and a message that matches the pattern
proc compare_array_fails {table logs pattern} {
    lassign [compare_array_run $table $logs] status output
    if {$status != 1 || ![string match $pattern $output]} {
        error "ended with status $status: $output"
    }
}

test compare_array_real_figures_pass {
    lassign [compare_array_inputs] model benches
    set rows [nr::comparearray::rows $model $benches]
    expect_equal 36 [llength $rows] "rows"
    foreach row $rows {
        if {abs([lindex $row 4]) > 0.006} {
            error "[lrange $row 0 1] is [lindex $row 4] off, the redrawn array held within 0.6%"
        }
    }
    lassign [compare_array_report $model $benches tt] past code percent
    expect_equal {0 63 +0.55} [list $past $code $percent] "tt"
}

test compare_array_four_percent_fails {
    lassign [compare_array_inputs] model benches
    set model [compare_array_scale $model $benches tt 7 1.04]
    expect_equal {1 7 +4.00} [compare_array_report $model $benches tt] "tt"
}

# 2.9% passes and 3.1% fails, the model above and below the bench
test compare_array_limit_edges {
    lassign [compare_array_inputs] model benches
    foreach {factor past percent} {1.029 0 +2.90 1.031 1 +3.10 0.971 0 -2.90 0.969 1 -3.10} {
        set scaled [compare_array_scale $model $benches ss_cold 16 $factor]
        expect_equal [list $past 16 $percent] [compare_array_report $scaled $benches ss_cold] "at $factor"
    }
}

# The larger deviation is picked whether it comes first or last, and by its
# size rather than its sign
test compare_array_worst_code {
    lassign [compare_array_inputs] model benches
    foreach {first last code percent} {1.020 1.025 63 +2.50 1.025 1.020 1 +2.50 0.975 1.020 1 -2.50} {
        set scaled [compare_array_scale $model $benches ff_hot 1 $first]
        set scaled [compare_array_scale $scaled $benches ff_hot 63 $last]
        expect_equal [list 0 $code $percent] [compare_array_report $scaled $benches ff_hot] "at $first and $last"
    }
}

test compare_array_refuses_missing_figures {
    lassign [compare_array_inputs] model benches
    dict unset benches tt stage_c3_code31_ff
    expect_error "*tt log has no stage_c3_code31_ff*" {nr::comparearray::rows $model $benches}

    lassign [compare_array_inputs] model benches
    foreach stage {1 2 3 4} {
        dict unset benches ff_hot stage_c${stage}_code8_ff
    }
    expect_error "*ff_hot log has no stage_c1_code8_ff*" {nr::comparearray::rows $model $benches}

    lassign [compare_array_inputs] model benches
    dict unset model ss_cold 15
    expect_error "*model at ss_cold gives the codes*" {nr::comparearray::model [list previous [list model $model]] case}

    dict unset model ss_cold
    expect_error "*case has no model at ss_cold*" {nr::comparearray::model [list previous [list model $model]] case}
}

test compare_array_refuses_garbled_values {
    expect_error "*stage_c2_code0_ff' reads '9.95004x0891e+02', not a number*" {
        nr::arraytable::read_log [compare_array_case garbled.txt]
    }
    expect_error "*compare_array_garbled.txt*not a number*" {
        nr::comparearray::read_benches [dict replace [compare_array_case_logs] tt [compare_array_case garbled.txt]]
    }

    lassign [compare_array_inputs] model benches
    dict set model tt 4 1.04x0e3
    expect_error "*model at tt code 4 reads '1.04x0e3'*" {nr::comparearray::model [list previous [list model $model]] case}

    expect_error "*has no previous model*" {nr::comparearray::model {previous} case}
}

test compare_array_refuses_missing_inputs {
    expect_error "*no log for corner ss_cold*" {
        nr::comparearray::read_benches [dict remove [compare_array_case_logs] ss_cold]
    }
    expect_error "*cannot read*no_such.log*" {
        nr::comparearray::read_benches [dict replace [compare_array_case_logs] ff_hot [compare_array_case no_such.log]]
    }
    expect_error "*compare_array_no_previous.tcl has no previous model*" {
        nr::comparearray::read_model [compare_array_case no_previous.tcl]
    }
    expect_error "*cannot read*no_such.tcl*" {nr::comparearray::read_model [compare_array_case no_such.tcl]}
}

test compare_array_refuses_unknown_corner {
    expect_error "*unknown corner 'typ'*" {
        nr::comparearray::read_benches [dict replace [compare_array_case_logs] typ [compare_array_case tt.txt]]
    }
}

# The script passes on the case files and fails on a figure past the limit
# and on every missing or garbled input
test compare_array_script_exit_status {
    set table [compare_array_case table.tcl]
    set logs [compare_array_case_logs]
    lassign [compare_array_run $table $logs] status output
    if {$status || ![string match "tt *worst at code 63*+0.55%*PASS: all 36 figures within 3%" $output]} {
        error "status $status: $output"
    }

    lassign [compare_array_inputs] model benches
    set path [compare_array_model_file compare_array_past.tcl [compare_array_scale $model $benches tt 2 0.96]]
    compare_array_fails $path $logs "*tt *worst at code  2*-4.00%*FAIL: 1 of 36 figures past 3% (tt code 2)*"

    set path [compare_array_edit_log short {"stage_c4_code32_ff = 1.3415557605e+03\n" ""}]
    compare_array_fails $table [dict replace $logs tt $path] "*tt log has no stage_c4_code32_ff*"

    foreach value {nan inf} {
        set path [compare_array_edit_log $value [list 1.0275515491e+03 $value]]
        compare_array_fails $table [dict replace $logs tt $path] "*'stage_c1_code3_ff' reads '$value', not a number*"
    }

    compare_array_fails $table [dict replace $logs tt [compare_array_case garbled.txt]] "*not a number*"
    compare_array_fails $table [dict replace $logs ss_cold [compare_array_case no_such.log]] "*cannot read*"
    compare_array_fails $table [dict remove $logs ff_hot] "*no log for corner ff_hot*"
    compare_array_fails $table [dict replace $logs typ [compare_array_case tt.txt]] "*unknown corner 'typ'*"
    compare_array_fails [compare_array_case no_previous.tcl] $logs "*has no previous model*"
    compare_array_fails [compare_array_case no_such.tcl] $logs "*cannot read*"
}
