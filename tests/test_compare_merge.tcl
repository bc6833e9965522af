# Our merged extraction of the stage array against Magic's own

source $::nr_root/tools/compare_merge.tcl

proc merge_logs {} {
    return [lmap name {merged unmerged} {
        nr::compare::read_log [file join $::nr_root tests cases compare_merge_$name.txt]
    }]
}

proc merge_outside {merged unmerged} {
    set names {}
    foreach row [nr::compare::merge_rows $merged $unmerged] {
        if {[lindex $row end] ne "within"} {
            lappend names [lindex $row 0]
        }
    }
    return $names
}

proc merge_worst {merged unmerged} {
    set text [lindex [nr::compare::merge_report [nr::compare::merge_rows $merged $unmerged]] 0]
    if {![regexp {Worst figure: (\S+) at} $text -> name]} {
        error "no worst figure in: $text"
    }
    return $name
}

# The script ends with exit status 1, or raises an error
proc merge_script_fails {args} {
    set status [catch {exec tclsh $::nr_root/tools/compare_merge.tcl {*}$args} output options]
    set code [dict get $options -errorcode]
    if {!$status || [lindex $code 0] ne "CHILDSTATUS" || [lindex $code 2] != 1} {
        error "ended with status $status and '$code': $output"
    }
    return $output
}

proc merge_write_log {name text} {
    set path [file join $::nr_root build tests $name]
    file mkdir [file dirname $path]
    nr::spice::write_file $path $text
    return $path
}

test compare_merge_within {
    lassign [merge_logs] merged unmerged
    expect_equal 48 [llength [nr::compare::merge_rows $merged $unmerged]] "rows"
    expect_equal {} [merge_outside $merged $unmerged] "figures outside"
}

# stage_c2_code16_ff at 1.0009 and 1.0011 times the unmerged value, above
# and below it
test compare_merge_tolerance_edges {
    lassign [merge_logs] merged unmerged
    set reference [dict get $unmerged stage_c2_code16_ff]
    foreach {factor outside} {1.0009 {} 1.0011 stage_c2_code16_ff 0.9991 {} 0.9989 stage_c2_code16_ff} {
        dict set merged stage_c2_code16_ff [expr {$reference * $factor}]
        expect_equal $outside [merge_outside $merged $unmerged] "outside at $factor"
    }
}

# 1107.8409055 times 1.001 exactly passes, though its binary quotient lies
# past 0.001, and the next ten-digit value above it fails
test compare_merge_exactly_at_tolerance {
    lassign [merge_logs] merged unmerged
    expect_equal 1.1078409055e+03 [dict get $unmerged stage_c2_code0_ff] "unmerged value"
    foreach {value outside} {1.1089487464055e+03 {} 1.1089487465e+03 stage_c2_code0_ff} {
        dict set merged stage_c2_code0_ff $value
        expect_equal $outside [merge_outside $merged $unmerged] "outside at $value"
    }
}

# The largest difference is named whether it comes first or last, and by
# its size rather than its sign
test compare_merge_worst_figure {
    lassign [merge_logs] merged unmerged
    set names [nr::compare::stage_figures $unmerged]
    set first [lindex $names 0]
    set last [lindex $names end]
    foreach {first_factor last_factor worst} [list 1.0005 1.0007 $last 1.0007 1.0005 $first 0.9993 1.0005 $first] {
        dict set merged $first [expr {[dict get $unmerged $first] * $first_factor}]
        dict set merged $last [expr {[dict get $unmerged $last] * $last_factor}]
        expect_equal $worst [merge_worst $merged $unmerged] "worst at $first_factor and $last_factor"
    }
}

test compare_merge_refuses_missing_figures {
    lassign [merge_logs] merged unmerged
    dict unset merged stage_c3_code31_ff
    expect_error "*merged log has no stage_c3_code31_ff*" {nr::compare::merge_rows $merged $unmerged}

    lassign [merge_logs] merged unmerged
    dict unset unmerged stage_c4_code63_ff
    expect_error "*unmerged log has no stage_c4_code63_ff*" {nr::compare::merge_rows $merged $unmerged}

    set other [dict create stage_spread_pct 0.045 caparray_s_a_ff 85.7]
    expect_error "*neither log prints a stage capacitance*" {nr::compare::merge_rows $other $other}
}

# The script prints the table and passes on the case logs, and fails on a
# figure outside, a garbled value and a missing file
test compare_merge_script_exit_status {
    set cases [file join $::nr_root tests cases]
    set status [catch {exec tclsh $::nr_root/tools/compare_merge.tcl $cases/compare_merge_merged.txt \
        $cases/compare_merge_unmerged.txt} output]
    if {$status || ![string match "*| stage_c1_code0_ff |*Worst figure: stage_c*" $output]} {
        error "status $status: $output"
    }

    set text [string map {"stage_c1_code0_ff = 1.1087366239e+03" "stage_c1_code0_ff = 1.1101e+03"} \
        [case_text tests cases compare_merge_merged.txt]]
    set path [merge_write_log compare_merge_outside.log $text]
    set output [merge_script_fails $path $cases/compare_merge_unmerged.txt]
    if {![string match "*Worst figure: stage_c1_code0_ff at +0.13*1 figures outside 0.1%*" $output]} {
        error "an outside figure was reported as: $output"
    }

    set path [merge_write_log compare_merge_garbled.log "stage_c1_code0_ff = 1.10x7e+03\n"]
    set output [merge_script_fails $path $cases/compare_merge_unmerged.txt]
    if {![string match "*compare_merge:*is not a number*" $output]} {
        error "a garbled value was reported as: $output"
    }

    set output [merge_script_fails $cases/compare_merge_merged.txt $cases/no_such.txt]
    if {![string match "*compare_merge: cannot read*no_such.txt*" $output]} {
        error "a missing file was reported as: $output"
    }
}
