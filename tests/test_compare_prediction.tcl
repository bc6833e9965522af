# The trim sweep on the mixed netlist against the sizing's prediction

source $::nr_root/tools/compare_prediction.tcl

proc prediction_case {name} {
    return [file join $::nr_root tests cases compare_prediction_$name]
}

proc prediction_limits {} {
    return [nr::spice::read_limits [file join $::nr_root signoff clock.limits.toml]]
}

# The case table and the three case logs, each sweep equal to its prediction
proc prediction_inputs {} {
    set corners [lmap corner [dict get [prediction_limits] corners] {dict get $corner name}]
    set predicted [nr::prediction::read_table [prediction_case table.tcl] $corners]
    set swept {}
    foreach corner $corners {
        dict set swept $corner [nr::compare::read_log [prediction_case $corner.txt]]
    }
    return [list $predicted $swept]
}

proc prediction_compare {predicted swept} {
    set limits [prediction_limits]
    return [nr::prediction::compare $predicted $swept \
        [nr::spice::limit $limits trim_step max] [nr::spice::limit $limits trim_range_up min]]
}

# Corner and figure of every row outside
proc prediction_outside {predicted swept} {
    set outside {}
    foreach row [lindex [prediction_compare $predicted $swept] 0] {
        if {[lindex $row end] ne "within"} {
            lappend outside "[lindex $row 0] [lindex $row 1]"
        }
    }
    return $outside
}

# Worst margin of one kind as its corner and value to six places
proc prediction_margin {predicted swept kind margin} {
    set margins [dict get [lindex [prediction_compare $predicted $swept] 1] $kind]
    return [list [dict get $margins ${margin}_corner] [format %.6f [dict get $margins $margin]]]
}

# Exit status and output of the script on the case inputs; table, limits
# and logs can be replaced, and a log given as {} is left out
proc prediction_run {{changes {}}} {
    set inputs [dict create table [prediction_case table.tcl] \
        limits [file join $::nr_root signoff clock.limits.toml] \
        tt [prediction_case tt.txt] ss_cold [prediction_case ss_cold.txt] ff_hot [prediction_case ff_hot.txt]]
    set inputs [dict merge $inputs $changes]
    set arguments [list [dict get $inputs table] [dict get $inputs limits]]
    dict for {corner path} [dict remove $inputs table limits] {
        if {$path ne ""} {
            lappend arguments $corner=$path
        }
    }
    return [prediction_exec {*}$arguments]
}

proc prediction_exec {args} {
    if {![catch {exec tclsh $::nr_root/tools/compare_prediction.tcl {*}$args 2>@1} output options]} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "the script could not run: $output"
    }
    return [list [lindex $code 2] $output]
}

# The script must end with this status and print the pattern
proc prediction_expect {status pattern result} {
    lassign $result actual output
    if {$actual != $status || ![string match $pattern $output]} {
        error "ended with status $actual, expected $status and '$pattern': $output"
    }
}

proc prediction_write_log {name text} {
    set path [file join $::nr_root build tests $name]
    file mkdir [file dirname $path]
    nr::spice::write_file $path $text
    return $path
}

test compare_prediction_equal_sweep_passes {
    lassign [prediction_inputs] predicted swept
    expect_equal {} [prediction_outside $predicted $swept] "figures outside"
    expect_equal 9 [llength [lindex [prediction_compare $predicted $swept] 0]] "rows"
}

# Every figure at every corner 0.099 and 0.101 of the corner's predicted
# step above and below the prediction
test compare_prediction_tolerance_edges {
    foreach corner {tt ss_cold ff_hot} {
        foreach {key name} {range_up range_up_pct range_down range_down_pct step_max step_max_pct} {
            foreach {share outside} [list 0.099 {} 0.101 [list "$corner $key"] -0.099 {} -0.101 [list "$corner $key"]] {
                lassign [prediction_inputs] predicted swept
                set step [dict get $predicted $corner step_max]
                dict set swept $corner $name [expr {[dict get $predicted $corner $key] + $share * $step}]
                expect_equal $outside [prediction_outside $predicted $swept] "outside at $corner $key $share"
            }
        }
    }
}

# A range 0.105% off lies within at ss_cold (step 1.08%) but outside at tt
# (step 1%), and 0.098% off within at tt but outside at ff_hot (step 0.96%)
test compare_prediction_tolerance_per_corner {
    foreach {corner offset outside} {ss_cold 0.105 {} tt 0.105 {{tt range_up}} tt 0.098 {} ff_hot 0.098 {{ff_hot range_up}}} {
        lassign [prediction_inputs] predicted swept
        dict set swept $corner range_up_pct [expr {[dict get $predicted $corner range_up] + $offset}]
        expect_equal $outside [prediction_outside $predicted $swept] "outside at $corner $offset"
    }
    lassign [prediction_inputs] predicted swept
    set tolerances [lmap row [lindex [prediction_compare $predicted $swept] 0] {format %.3f [lindex $row 5]}]
    expect_equal {0.100 0.100 0.100 0.108 0.108 0.108 0.096 0.096 0.096} $tolerances "tolerances"
}

# The case prediction by hand: step margin 1 - 1.08/1.2 = 10% at ss_cold,
# range margin min(22.8, 24.4)/20 - 1 = 14% at ff_hot, from its range up
test compare_prediction_case_margins {
    lassign [prediction_inputs] predicted swept
    foreach kind {predicted swept} {
        expect_equal {ss_cold 0.100000} [prediction_margin $predicted $swept $kind step] "$kind step margin"
        expect_equal {ff_hot 0.140000} [prediction_margin $predicted $swept $kind range] "$kind range margin"
    }
    prediction_expect 0 "*predicted: step margin 10.0% (ss_cold), range margin 14.0% (ff_hot)\nswept: step margin 10.0% (ss_cold)*" \
        [prediction_run]
}

# The larger step first and last in the corner order, in the prediction and
# in the sweep, with ss_cold far from both
test compare_prediction_worst_step_margin {
    foreach {tt ff_hot corner margin} {1.08 1.02 tt 0.100000 1.02 1.08 ff_hot 0.100000 1.14 1.11 tt 0.050000} {
        lassign [prediction_inputs] predicted swept
        dict set predicted ss_cold step_max 0.9
        dict set predicted tt step_max $tt
        dict set predicted ff_hot step_max $ff_hot
        expect_equal [list $corner $margin] [prediction_margin $predicted $swept predicted step] "predicted at $tt and $ff_hot"
        expect_equal {ss_cold 0.100000} [prediction_margin $predicted $swept swept step] "swept beside the predicted"

        lassign [prediction_inputs] predicted swept
        dict set swept ss_cold step_max_pct 0.9
        dict set swept tt step_max_pct $tt
        dict set swept ff_hot step_max_pct $ff_hot
        expect_equal [list $corner $margin] [prediction_margin $predicted $swept swept step] "swept at $tt and $ff_hot"
        expect_equal {ss_cold 0.100000} [prediction_margin $predicted $swept predicted step] "predicted beside the swept"
    }
}

# The smaller range is range_down at tt and range_up at ff_hot, the worst
# first and last in the corner order. By hand for tt in the first set:
# min(24, 21)/20 - 1 = 5%, where range up alone would give ff_hot at 10%.
test compare_prediction_worst_range_margin {
    foreach {tt_down ff_up corner margin} {21.0 22.0 tt 0.050000 22.0 21.0 ff_hot 0.050000} {
        lassign [prediction_inputs] predicted swept
        dict set predicted ss_cold range_up 26.0
        dict set predicted ss_cold range_down 25.0
        dict set predicted tt range_down $tt_down
        dict set predicted ff_hot range_up $ff_up
        expect_equal [list $corner $margin] [prediction_margin $predicted $swept predicted range] "predicted at $tt_down and $ff_up"
        expect_equal {ff_hot 0.140000} [prediction_margin $predicted $swept swept range] "swept beside the predicted"

        lassign [prediction_inputs] predicted swept
        dict set swept ss_cold range_up_pct 26.0
        dict set swept ss_cold range_down_pct 25.0
        dict set swept tt range_down_pct $tt_down
        dict set swept ff_hot range_up_pct $ff_up
        expect_equal [list $corner $margin] [prediction_margin $predicted $swept swept range] "swept at $tt_down and $ff_up"
        expect_equal {ff_hot 0.140000} [prediction_margin $predicted $swept predicted range] "predicted beside the swept"
    }
}

test compare_prediction_refuses_missing_and_garbled_inputs {
    set corners {tt ss_cold ff_hot}
    expect_error "*has no trim step_max at ff_hot*" {nr::prediction::read_table [prediction_case no_step.tcl] $corners}
    expect_error "*trim range_down at ss_cold is '2x.6'*" {nr::prediction::read_table [prediction_case garbled.tcl] $corners}
    expect_error "*trim step_max at ff_hot is 'Inf'*" {nr::prediction::read_table [prediction_case infinite.tcl] $corners}
    expect_error "*compare_prediction_unbalanced.tcl*" {nr::prediction::read_table [prediction_case unbalanced.tcl] $corners}
    expect_error "*cannot read*" {nr::prediction::read_table [prediction_case none.tcl] $corners}
    expect_error "*has no trim range_up at fs_hot*" {nr::prediction::read_table [prediction_case table.tcl] {tt fs_hot}}

    lassign [prediction_inputs] predicted swept
    dict set swept tt [nr::compare::read_log [prediction_case no_range_up.txt]]
    expect_error "*the sweep at tt has no range_up_pct*" {prediction_compare $predicted $swept}
    lassign [prediction_inputs] predicted swept
    dict unset swept ff_hot
    expect_error "*no trim sweep at ff_hot*" {prediction_compare $predicted $swept}
    expect_error "*is not a number*" {nr::compare::read_log [prediction_case garbled.txt]}
}

# The script passes on the case inputs and fails on a figure outside
test compare_prediction_script_outside {
    prediction_expect 0 "*| ss_cold | range_down | 23.600% | 23.600% | +0.000% | 0.108% | within |*" [prediction_run]

    set text [string map {"range_down_pct = 2.360000e+01" "range_down_pct = 2.348000e+01"} \
        [case_text tests cases compare_prediction_ss_cold.txt]]
    set path [prediction_write_log compare_prediction_outside.log $text]
    prediction_expect 1 "*| ss_cold | range_down | 23.600% | 23.480% | -0.120% | 0.108% | OUTSIDE |*1 figures outside*" \
        [prediction_run [dict create ss_cold $path]]
}

test compare_prediction_script_refuses_inputs {
    foreach {changes pattern} [list \
        [dict create tt [prediction_case no_range_up.txt]] "*the sweep at tt has no range_up_pct*" \
        [dict create tt [prediction_case garbled.txt]] "*range_down_pct = 2.3x0000e+01 is not a number*" \
        [dict create ss_cold [prediction_case none.txt]] "*cannot read*compare_prediction_none.txt*" \
        [dict create table [prediction_case no_step.tcl]] "*has no trim step_max at ff_hot*" \
        [dict create table [prediction_case garbled.tcl]] "*trim range_down at ss_cold is '2x.6'*" \
        [dict create table [prediction_case infinite.tcl]] "*trim step_max at ff_hot is 'Inf'*" \
        [dict create table [prediction_case unbalanced.tcl]] "*compare_prediction_unbalanced.tcl*" \
        [dict create table [prediction_case none.tcl]] "*cannot read*compare_prediction_none.tcl*" \
        [dict create limits [prediction_case none.toml]] "*cannot read*compare_prediction_none.toml*" \
        [dict create fs_hot [prediction_case tt.txt]] "*unknown corner 'fs_hot'*" \
        [dict create ff_hot {}] "*no trim sweep at ff_hot*"] {
        prediction_expect 1 $pattern [prediction_run $changes]
    }
}

# Too few arguments, and a log without its corner
test compare_prediction_script_usage {
    set table [prediction_case table.tcl]
    set limits [file join $::nr_root signoff clock.limits.toml]
    prediction_expect 2 "usage:*" [prediction_exec]
    prediction_expect 2 "usage:*" [prediction_exec $table $limits]
    prediction_expect 2 "*usage:*" [prediction_exec $table $limits tt=[prediction_case tt.txt] \
        [prediction_case ss_cold.txt] ff_hot=[prediction_case ff_hot.txt]]
}

test compare_prediction_refuses_a_corner_given_twice {
    set cases [file join $::nr_root tests cases]
    set status [catch {exec tclsh [file join $::nr_root tools compare_prediction.tcl] \
        $cases/compare_prediction_table.tcl [file join $::nr_root signoff clock.limits.toml] \
        tt=$cases/compare_prediction_tt.txt tt=$cases/compare_prediction_tt.txt \
        ss_cold=$cases/compare_prediction_ss_cold.txt ff_hot=$cases/compare_prediction_ff_hot.txt} output]
    if {!$status || ![string match "*corner 'tt' given twice*" $output]} {
        error "a corner given twice was not refused: $output"
    }
}
