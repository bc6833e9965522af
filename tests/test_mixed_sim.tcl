# The mixed-netlist runner's deck, figures and judge, without ngspice

source $::nr_root/tools/mixed_sim.tcl

proc mixed_case {name} {
    return [file join $::nr_root tests cases $name]
}

proc mixed_limits {} {
    return [nr::spice::read_limits [mixed_case mixed_limits.toml]]
}

# Records of the run folders tests/cases/mixed_NAME
proc mixed_runs {args} {
    return [lmap name $args {nr::mixed::read_run [mixed_case mixed_$name]}]
}

# A record with every value of a clock figure replaced, or dropped when the
# value is empty
proc mixed_with {record figure value} {
    set figures {}
    set found 0
    foreach {key old} [dict get $record figures] {
        if {$key ne "clock.$figure"} {
            lappend figures $key $old
            continue
        }
        set found 1
        if {$value ne ""} {
            lappend figures $key $value
        }
    }
    if {!$found} {
        error "[dict get $record folder] has no clock.$figure"
    }
    dict set record figures $figures
    return $record
}

# The run at position index of records, with a figure replaced
proc mixed_set {records index figure value} {
    lset records $index [mixed_with [lindex $records $index] $figure $value]
    return $records
}

# Verdict and note of one row, and the number of failed rows
proc mixed_judged {records row {limits ""}} {
    if {$limits eq ""} {
        set limits [mixed_limits]
    }
    lassign [nr::mixed::judge $limits $records] rows failed
    foreach entry $rows {
        if {[lindex $entry 0] eq $row} {
            return [list {*}[lrange $entry 1 2] $failed]
        }
    }
    error "no row $row in [lmap entry $rows {lindex $entry 0}]"
}

proc mixed_verdict {records row} {
    return [lindex [mixed_judged $records $row] 0]
}

# The value and corner named as the worst of a row
proc mixed_worst {records row} {
    set note [lindex [mixed_judged $records $row] 1]
    if {![regexp {^worst (\S+) at ([^;]+)} $note -> value where]} {
        error "no worst value in '$note'"
    }
    return [list $value $where]
}

proc mixed_corners {} {
    return [mixed_runs tt ss_cold ff_hot]
}

proc mixed_script {args} {
    return [script_run tools/mixed_sim.tcl {*}$args]
}

# judge

test mixed_judge_corner_runs {
    lassign [nr::mixed::judge [mixed_limits] [mixed_corners]] rows failed
    expect_equal {frequency frequency_mc rise_time duty_low supply_current} \
        [lmap row $rows {lindex $row 0}] "rows"
    expect_equal {pass {not judged} pass pass pass} [lmap row $rows {lindex $row 1}] "verdicts"
    expect_equal 0 $failed "failed rows"
}

test mixed_judge_max_edges {
    foreach {value verdict} {0.999 pass 1.0 pass 1.001 fail} {
        lassign [mixed_judged [mixed_set [mixed_corners] 2 rise_ns $value] rise_time] got note failed
        expect_equal $verdict $got "rise_time at $value"
        expect_equal [expr {$verdict eq "fail"}] $failed "failed rows at $value"
    }
}

test mixed_judge_min_edges {
    foreach {value verdict} {45.001 pass 45 pass 44.999 fail} {
        expect_equal $verdict [mixed_verdict [mixed_set [mixed_corners] 1 duty_pct $value] duty_low] "duty_low at $value"
    }
}

test mixed_judge_two_sided_edges {
    foreach {value verdict} {1.499 pass 1.501 fail -1.499 pass -1.501 fail} {
        expect_equal $verdict [mixed_verdict [mixed_set [mixed_corners] 0 error_pct $value] frequency] "frequency at $value"
    }
}

# The row names the value nearest its limit and that value's corner, first
# or last among the runs, and on either side of a two-sided row
test mixed_judge_worst_in_both_orders {
    set runs [mixed_set [mixed_set [mixed_corners] 0 rise_ns 0.9] 1 rise_ns 0.6]
    expect_equal {0.9 tt} [mixed_worst $runs rise_time] "worst rise, tt the larger"
    set runs [mixed_set [mixed_set [mixed_corners] 0 rise_ns 0.6] 1 rise_ns 0.9]
    expect_equal {0.9 ss_cold} [mixed_worst $runs rise_time] "worst rise, ss_cold the larger"

    set runs [mixed_set [mixed_set [mixed_corners] 0 duty_pct 46] 2 duty_pct 47]
    expect_equal {46 tt} [mixed_worst $runs duty_low] "worst duty, tt the smaller"
    set runs [mixed_set [mixed_set [mixed_corners] 0 duty_pct 47] 2 duty_pct 46]
    expect_equal {46 ff_hot} [mixed_worst $runs duty_low] "worst duty, ff_hot the smaller"

    set runs [mixed_set [mixed_set [mixed_corners] 0 error_pct -1.2] 2 error_pct 1.3]
    expect_equal {1.3 ff_hot} [mixed_worst $runs frequency] "worst error above"
    set runs [mixed_set [mixed_set [mixed_corners] 0 error_pct -1.3] 2 error_pct 1.2]
    expect_equal {-1.3 tt} [mixed_worst $runs frequency] "worst error below"

    set runs [mixed_set [mixed_set [mixed_corners] 0 rise_ns 1.2] 1 rise_ns 1.1]
    lassign [mixed_judged $runs rise_time] verdict note
    expect_equal fail $verdict "rise_time past at two corners"
    expect_equal {1.2 tt} [mixed_worst $runs rise_time] "worst of two past"
}

test mixed_judge_missing_corner_run {
    set runs [mixed_runs tt ss_cold]
    lassign [mixed_judged $runs rise_time] verdict note
    expect_equal fail $verdict "rise_time without ff_hot"
    if {![string match "*no run at ff_hot*" $note]} {
        error "the note does not name the missing corner: $note"
    }
    expect_equal pass [mixed_verdict $runs supply_current] "supply_current without ff_hot"

    set runs [mixed_runs ss_cold ff_hot]
    lassign [mixed_judged $runs supply_current] verdict note
    expect_equal fail $verdict "supply_current without tt"
    if {![string match "*no run at tt*" $note]} {
        error "the note does not name the missing corner: $note"
    }
}

test mixed_judge_run_without_figure {
    lassign [mixed_judged [mixed_set [mixed_corners] 2 rise_ns ""] rise_time] verdict note failed
    expect_equal fail $verdict "rise_time"
    expect_equal 1 $failed "failed rows"
    if {![string match "*mixed_ff_hot prints no clock.rise_ns*" $note]} {
        error "the note does not name the run: $note"
    }
}

test mixed_judge_samples {
    set runs [concat [mixed_corners] [mixed_runs sample_1 sample_2]]
    lassign [mixed_judged $runs frequency_mc] verdict note failed
    expect_equal fail $verdict "frequency_mc with two samples"
    expect_equal 1 $failed "failed rows with two samples"
    if {![string match "*2 of 3 samples ran*" $note]} {
        error "the note does not count the samples: $note"
    }

    set runs [concat [mixed_corners] [mixed_runs sample_1 sample_2 sample_3]]
    expect_equal pass [mixed_verdict $runs frequency_mc] "frequency_mc with three samples"
    expect_equal {-0.43 {tt, seed 3}} [mixed_worst $runs frequency_mc] "worst sample"

    # a sample past the limit fails the sampled row only
    set runs [mixed_set $runs 5 error_pct 1.6]
    expect_equal fail [mixed_verdict $runs frequency_mc] "frequency_mc with a sample past"
    expect_equal pass [mixed_verdict $runs frequency] "frequency with a sample past"

    lassign [mixed_judged [mixed_corners] frequency_mc] verdict note failed
    expect_equal {not judged} $verdict "frequency_mc without samples"
    expect_equal 0 $failed "failed rows without samples"
}

test mixed_judge_stretch_row_not_judged {
    set runs [mixed_corners]
    foreach index {0 1 2} {
        set runs [mixed_set $runs $index fall_ns 5.0]
    }
    lassign [nr::mixed::judge [mixed_limits] $runs] rows failed
    if {"fall_time_goal" in [lmap row $rows {lindex $row 0}]} {
        error "the stretch row was judged"
    }
    expect_equal 0 $failed "failed rows"
}

test mixed_judge_listed_corners_only {
    set runs [mixed_set [mixed_set [mixed_corners] 1 idd_ua 300] 2 idd_ua 300]
    expect_equal pass [mixed_verdict $runs supply_current] "supply_current past at ss_cold and ff_hot"
    expect_equal fail [mixed_verdict [mixed_set $runs 0 idd_ua 250.1] supply_current] "supply_current past at tt"
    expect_equal pass [mixed_verdict [mixed_runs tt] supply_current] "supply_current with tt alone"
}

# The second of two values is past the limit
test mixed_judge_figure_printed_twice {
    set runs [mixed_runs tt ss_cold twice]
    lassign [mixed_judged $runs rise_time] verdict note failed
    expect_equal fail $verdict "rise_time"
    expect_equal {1.001 ff_hot} [mixed_worst $runs rise_time] "worst rise"
}

test mixed_judge_refuses_garbled_figures_files {
    foreach {name pattern} {
        garbled_line "*'clock.rise_ns 0.458' is not key = value*"
        garbled_value "*clock.rise_ns reads '0.45x8'*"
        no_bench "*has no bench*"
        garbled_seed "*the seed 'one' is not a whole number*"
        no_such_run "*cannot read*"
    } {
        expect_error $pattern [list mixed_runs $name]
    }
}

# An infinite value passes no bound, and a NaN is not a value
test mixed_judge_refuses_nan_and_inf {
    expect_error "*clock.rise_ns reads 'nan'*" {mixed_runs nan}
    expect_error "*clock.duty_pct reads 'inf'*" {mixed_runs inf}
}

test mixed_judge_without_binding_row {
    expect_error "*no binding row names the benches that ran (linearity)*" {
        nr::mixed::judge [mixed_limits] [mixed_runs linearity]
    }
    set limits [mixed_limits]
    dict set limits specs [lmap spec [dict get $limits specs] {
        if {[dict get $spec name] ne "fall_time_goal"} continue
        set spec
    }]
    expect_error "*no binding row names the benches that ran (clock)*" {
        nr::mixed::judge $limits [mixed_corners]
    }
}

test mixed_judge_script_exit_status {
    set limits [mixed_case mixed_limits.toml]
    set runs [lmap name {tt ss_cold ff_hot} {mixed_case mixed_$name}]
    lassign [mixed_script judge $limits {*}$runs] code output
    if {$code != 0 || ![string match "*not judged*frequency_mc*MIXED PASS*" $output]} {
        error "status $code: $output"
    }
    lassign [mixed_script judge $limits {*}[lrange $runs 0 1] [mixed_case mixed_twice]] code output
    if {$code != 1 || ![string match "*fail*rise_time*MIXED FAIL: 1 rows*" $output]} {
        error "a rise past the limit ended with status $code: $output"
    }
    lassign [mixed_script judge $limits {*}[lrange $runs 0 1] [mixed_case mixed_garbled_value]] code output
    if {$code != 1 || ![string match "*not a*number*" $output]} {
        error "a garbled run ended with status $code: $output"
    }
    lassign [mixed_script judge $limits] code output
    expect_equal 2 $code "status without a run"
}

# deck

proc mixed_deck {bench array corner seed} {
    set limits [nr::spice::read_limits [file join $::nr_root signoff clock.limits.toml]]
    return [nr::mixed::deck [case_text tests cases $bench] [case_text tests cases $array] \
        [nr::mixed::corner $limits $corner] $seed]
}

proc mixed_lines {deck pattern} {
    return [lsearch -all -inline -regexp [split $deck \n] $pattern]
}

test mixed_deck_corner_models {
    set deck [mixed_deck mixed_bench.spice mixed_array.spice ff_hot 0]
    set lines [split $deck \n]
    expect_equal "* mixed netlist at ff_hot" [lindex $lines 0] "title"
    expect_equal {{.lib cornerMOSlv.lib mos_ff} {.lib cornerRES.lib res_bcs} {.lib cornerCAP.lib cap_bcs}} \
        [mixed_lines $deck {^\.lib}] "model sections"
    expect_equal {{.temp 85}} [mixed_lines $deck {^\.temp}] "temperature"
    expect_equal {} [mixed_lines $deck {^\.option seed}] "seed"
    expect_equal {} [mixed_lines $deck {sch_path}] "bench title"
    set include [lsearch -exact $lines ".include array.spice"]
    set control [lsearch -exact $lines ".control"]
    if {$include < 0 || $control < $include} {
        error "the array is not included ahead of .control"
    }
    foreach line {{print rise_ns} .endc {XXARRAY C1 C2 C3 C4 TRIM[0] TRIM[1] TRIM[2] TRIM[3] TRIM[4] TRIM[5] VSS nr_caparray_stage}} {
        if {$line ni $lines} {
            error "the bench line '$line' was dropped"
        }
    }
    expect_equal .end [lindex [lsearch -all -inline -not -exact $lines ""] end] "last line"

    set deck [mixed_deck mixed_bench.spice mixed_array.spice tt 0]
    expect_equal {{.lib cornerMOSlv.lib mos_tt} {.lib cornerRES.lib res_typ} {.lib cornerCAP.lib cap_typ}} \
        [mixed_lines $deck {^\.lib}] "model sections at tt"
}

test mixed_deck_sample {
    set deck [mixed_deck mixed_bench.spice mixed_array.spice ss_cold 7]
    expect_equal "* mixed netlist at ss_cold, sample seed 7" [lindex [split $deck \n] 0] "title"
    expect_equal {{.lib cornerMOSlv.lib mos_ss_mismatch} {.lib cornerRES.lib res_wcs_mismatch} {.lib cornerCAP.lib cap_wcs_mismatch}} \
        [mixed_lines $deck {^\.lib}] "model sections"
    expect_equal {{.option seed=7}} [mixed_lines $deck {^\.option seed}] "seed"
    expect_equal {{.temp 0}} [mixed_lines $deck {^\.temp}] "temperature"
}

test mixed_deck_refusals {
    expect_error "*bench deck has no .control section*" {
        mixed_deck mixed_bench_no_control.spice mixed_array.spice tt 0
    }
    expect_error "*bench deck has its own nr_caparray_stage*" {
        mixed_deck mixed_bench_own_array.spice mixed_array.spice tt 0
    }
    expect_error "*array netlist defines no nr_caparray_stage*" {
        mixed_deck mixed_bench.spice mixed_array_other.spice tt 0
    }
}

# The run stops before it reads the deck, which does not exist, so a
# refusal that is missed cannot start ngspice
test mixed_run_refuses_corner_and_seed {
    set out [file join $::nr_root build tests mixed_refused]
    file delete -force $out
    set deck [mixed_case mixed_no_such_deck.spice]
    set array [mixed_case mixed_array.spice]
    expect_error "*no locked corner named 'nocorner'*" {
        nr::mixed::run $::nr_root $out $deck $array nocorner 0
    }
    foreach seed {-1 1.5 abc 0x10} {
        expect_error "*seed '$seed' is not a whole number*" {
            nr::mixed::run $::nr_root $out $deck $array tt $seed
        }
    }
    if {[file exists $out]} {
        error "a refused run made $out"
    }
}

# figures

test mixed_figures_of_a_log {
    set log "Circuit: * mixed netlist at tt\nNo. of Data Rows : 1\n  rise_ns = 4.58e-01\nnote = a b\nrise_ns = 0.5\ncode = 23\n"
    expect_equal {rise_ns 0.458 rise_ns 0.5 code 23.0} [nr::mixed::figures $log test.log] "figures"
}

test mixed_figures_refuse_nan_and_inf {
    foreach value {nan -nan NaN inf -inf Inf} {
        expect_error "*rise_ns = $value, which is not a finite number*" {
            nr::mixed::figures "code = 23\nrise_ns = $value\n" test.log
        }
    }
}
