# LU.b and wide-metal checks on small layouts, and the kit's deck on the same cases

set rule_cases [file join $::nr_root build tests rules]

proc rule_layouts {} {
    once rule_layouts {
        file delete -force $::rule_cases
        exec [python_exe] $::nr_root/tests/cases/rule_layouts.py write $::rule_cases
    }
}

# Exit status and output of checks/NAME.py; a bare .gds name is a case
proc rule_check {name args} {
    rule_layouts
    set arguments [lmap argument $args {
        expr {[string match *.gds $argument] && [file pathtype $argument] eq "relative"
              ? [file join $::rule_cases $argument] : $argument}
    }]
    set status [catch {exec [python_exe] $::nr_root/checks/$name.py {*}$arguments 2>@1} output]
    if {$status} {
        if {[lindex $::errorCode 0] ne "CHILDSTATUS"} {
            error "checks/$name.py did not run: $output"
        }
        set status [lindex $::errorCode 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc rule_expect_status {expected status output} {
    if {$status != $expected} {
        error "exit status $status, expected $expected: $output"
    }
}

proc rule_expect_within {low high value what} {
    if {![string is double -strict $value] || $value < $low || $value > $high} {
        error "$what is '$value', expected $low to $high"
    }
}

proc rule_expect_match {pattern text} {
    if {![string match $pattern $text]} {
        error "output '$text' does not match '$pattern'"
    }
}

# Place lines of an output as {rule value x y verdict}
proc rule_places {output} {
    set places {}
    foreach line [split $output \n] {
        if {[regexp {^\S+ LU\.b .*farthest point \((\S+) (\S+)\) ([0-9.]+) um from a tie, .*: (pass|FAIL)$} \
                 $line -> x y value verdict]} {
            lappend places [list LU.b $value $x $y $verdict]
        } elseif {[regexp {^\S+ (\S+) space ([0-9.]+) um at \((\S+) (\S+)\), .*: (pass|FAIL)$} \
                       $line -> rule value x y verdict]} {
            lappend places [list $rule $value $x $y $verdict]
        }
    }
    return $places
}

# The one place of a case, held to its rule, verdict and value
proc rule_expect_place {output rule verdict low high} {
    set places [rule_places $output]
    if {[llength $places] != 1} {
        error "expected one place, found [llength $places]: $output"
    }
    lassign [lindex $places 0] found value
    expect_equal $rule $found rule
    expect_equal $verdict [lindex $places 0 4] verdict
    rule_expect_within $low $high $value "$rule value"
}

# LU.b limits
test latchup_just_inside_passes {
    lassign [rule_check latchup lu_inside.gds] status output
    rule_expect_status 0 $status $output
    rule_expect_place $output LU.b pass 19.990 20.000
    rule_expect_match "*latchup: 1 layout, 1 N+ area, worst * 0 past 20 um: PASS" $output
}
test latchup_just_past_fails {
    lassign [rule_check latchup lu_past.gds] status output
    rule_expect_status 1 $status $output
    rule_expect_place $output LU.b FAIL 20.010 20.020
    rule_expect_match "*1 past 20 um: FAIL" $output
}
test latchup_measures_straight_distance_on_a_diagonal {
    lassign [rule_check latchup lu_diagonal_inside.gds] status output
    rule_expect_status 0 $status $output
    rule_expect_place $output LU.b pass 19.950 19.962
    lassign [rule_check latchup lu_diagonal_past.gds] status output
    rule_expect_status 1 $status $output
    rule_expect_place $output LU.b FAIL 20.051 20.063
}

# what counts as N+ and as a tie
test latchup_tap_without_contact_is_no_tie {
    lassign [rule_check latchup lu_no_contact.gds] status output
    rule_expect_status 1 $status $output
    rule_expect_place $output LU.b FAIL 27.150 27.160
}
test latchup_without_a_tie_fails {
    lassign [rule_check latchup lu_no_tie.gds] status output
    rule_expect_status 1 $status $output
    rule_expect_match "*no substrate tie in the layout*FAIL*1 past 20 um: FAIL" $output
}
test latchup_n_plus_in_a_well_is_not_checked {
    lassign [rule_check latchup lu_in_well.gds] status output
    rule_expect_status 0 $status $output
    rule_expect_match "lu_in_well LU.b no N+ area outside an n-well*0 N+ areas, worst none, 0 past 20 um: PASS" $output
}

# the worst place is found in either order of places and of layouts
test latchup_worst_place_in_either_order {
    lassign [rule_check latchup lu_worst_first.gds] status output
    rule_expect_status 0 $status $output
    rule_expect_match "*worst 17.15? um in lu_worst_first at (-17.1* 0.500),*PASS" $output
    lassign [rule_check latchup lu_worst_last.gds] status output
    rule_expect_status 0 $status $output
    rule_expect_match "*worst 17.00? um in lu_worst_last at (17.99* 0.500),*PASS" $output
    foreach order {{lu_worst_first.gds lu_past.gds} {lu_past.gds lu_worst_first.gds}} {
        lassign [rule_check latchup {*}$order] status output
        rule_expect_status 1 $status $output
        rule_expect_match "*2 layouts, 3 N+ areas, worst 20.01? um in lu_past at*1 past 20 um: FAIL" $output
    }
}

# wide metal, 5 nm each side of each limit: rule, layers, space in and past
foreach {case rules limit} {
    m1e {M1.e} 0.220
    m1f {M1.f} 0.600
    mne {M2.e M3.e M4.e M5.e} 0.240
    mnf {M2.f M3.f M4.f M5.f} 0.600
    tm2 {TM2.bR} 5.000
} {
    test wide_metal_${case}_just_inside_passes [list apply {{case rules limit} {
        lassign [rule_check wide_metal ${case}_inside.gds] status output
        rule_expect_status 0 $status $output
        set places [rule_places $output]
        expect_equal $rules [lmap place $places {lindex $place 0}] "rules found"
        foreach place $places {
            expect_equal pass [lindex $place 4] "verdict of [lindex $place 0]"
            expect_equal $limit [lindex $place 1] "space of [lindex $place 0]"
        }
    }} $case $rules $limit]

    test wide_metal_${case}_just_past_fails [list apply {{case rules limit} {
        lassign [rule_check wide_metal ${case}_past.gds] status output
        rule_expect_status 1 $status $output
        set places [rule_places $output]
        expect_equal $rules [lmap place $places {lindex $place 0}] "rules found"
        foreach place $places {
            expect_equal FAIL [lindex $place 4] "verdict of [lindex $place 0]"
            expect_equal [format %.3f [expr {$limit - 0.005}]] [lindex $place 1] "space of [lindex $place 0]"
        }
        rule_expect_match "*[llength $rules] under their limit: FAIL" $output
    }} $case $rules $limit]
}

test wide_metal_space_between_two_wide_lines_fails {
    lassign [rule_check wide_metal mne_wide_pair_past.gds] status output
    rule_expect_status 1 $status $output
    rule_expect_place $output M2.e FAIL 0.235 0.235
}
test wide_metal_needs_width_and_run_past_their_thresholds {
    lassign [rule_check wide_metal m1_thresholds.gds] status output
    rule_expect_status 0 $status $output
    rule_expect_match "m1_thresholds no place for the wide-metal rules*0 places, worst none, 0 under their limit: PASS" $output
}
test wide_metal_worst_place_in_either_order {
    lassign [rule_check wide_metal wm_worst_first.gds] status output
    rule_expect_status 0 $status $output
    rule_expect_match "*worst M1.e 0.230 um (limit 0.220 um) in wm_worst_first at (0.420 0.502),*PASS" $output
    lassign [rule_check wide_metal wm_worst_last.gds] status output
    rule_expect_status 0 $status $output
    rule_expect_match "*worst M1.e 0.230 um (limit 0.220 um) in wm_worst_last at (5.420 0.502),*PASS" $output
    foreach order {{wm_worst_first.gds m1e_past.gds} {m1e_past.gds wm_worst_first.gds}} {
        lassign [rule_check wide_metal {*}$order] status output
        rule_expect_status 1 $status $output
        rule_expect_match "*2 layouts, 3 places, worst M1.e 0.215 um (limit 0.220 um) in m1e_past at*1 under their limit: FAIL" $output
    }
}

# inputs that cannot be checked end in an error, never a pass
proc rule_garbled {} {
    rule_layouts
    set text [file join $::rule_cases garbled.gds]
    set handle [open $text w]
    puts $handle "this is no GDS"
    close $handle

    set handle [open [file join $::rule_cases tm2_past.gds] rb]
    set data [read $handle]
    close $handle
    set cut [file join $::rule_cases truncated.gds]
    set handle [open $cut wb]
    puts -nonewline $handle [string range $data 0 [expr {[string length $data] / 2}]]
    close $handle
}

foreach name {latchup wide_metal} {
    test ${name}_fails_on_a_missing_layout [list apply {{name} {
        lassign [rule_check $name no_such.gds] status output
        rule_expect_status 2 $status $output
        rule_expect_match "*no_such.gds: no such layout*could not be read: ERROR" $output
    }} $name]

    test ${name}_fails_on_a_garbled_layout [list apply {{name} {
        rule_garbled
        foreach file {garbled.gds truncated.gds} {
            lassign [rule_check $name $file] status output
            rule_expect_status 2 $status $output
            rule_expect_match "*$file: not a readable layout*could not be read: ERROR" $output
        }
    }} $name]

    test ${name}_fails_on_one_bad_layout_among_good_ones [list apply {{name} {
        lassign [rule_check $name lu_inside.gds no_such.gds m1e_inside.gds] status output
        rule_expect_status 2 $status $output
        rule_expect_match "*1 of 3 layouts could not be read: ERROR" $output
    }} $name]

    test ${name}_fails_without_a_top_cell [list apply {{name} {
        lassign [rule_check $name no_top.gds] status output
        rule_expect_status 2 $status $output
        rule_expect_match "*no_top.gds: no top cell*ERROR" $output
        lassign [rule_check $name two_tops.gds] status output
        rule_expect_status 2 $status $output
        rule_expect_match "*two_tops.gds: 2 top cells (first second), name one with --top*ERROR" $output
        lassign [rule_check $name --top third two_tops.gds] status output
        rule_expect_status 2 $status $output
        rule_expect_match "*two_tops.gds: no cell third*ERROR" $output
    }} $name]

    test ${name}_takes_a_named_top_cell [list apply {{name} {
        lassign [rule_check $name --top second two_tops.gds] status output
        rule_expect_status 0 $status $output
        rule_expect_match "second *PASS" $output
    }} $name]

    test ${name}_fails_without_the_layer_map [list apply {{name} {
        set saved [array get ::env PDK_ROOT]
        set ::env(PDK_ROOT) [file join $::rule_cases nokit]
        set result [rule_check $name lu_inside.gds]
        unset ::env(PDK_ROOT)
        array set ::env $saved
        lassign $result status output
        rule_expect_status 2 $status $output
        rule_expect_match "*no layer map at */nokit/ihp-sg13g2/*layers_def.drc*no layout checked: ERROR" $output

        set map [file join $::rule_cases layers_def.drc]
        set handle [open $map w]
        puts $handle "activ_drw = get_polygons(1, 0)"
        close $handle
        lassign [rule_check $name --layers $map lu_inside.gds] status output
        rule_expect_status 2 $status $output
        rule_expect_match "*layer map * has no *no layout checked: ERROR" $output
    }} $name]

    test ${name}_refuses_an_unknown_argument [list apply {{name} {
        lassign [rule_check $name --fast lu_inside.gds] status output
        rule_expect_status 2 $status $output
        rule_expect_match "*unrecognized arguments: --fast*" $output
        lassign [rule_check $name] status output
        rule_expect_status 2 $status $output
        rule_expect_match "*usage*" $output
    }} $name]
}

# The kit deck runs once over every case of deck_cases.gds, each in its own
# tile; its report must flag the same rule in the same case as our checks.
set rule_deck_run [file join $::rule_cases deck]

proc rule_deck_markers {} {
    once rule_deck {
        rule_layouts
        file delete -force $::rule_deck_run
        file mkdir $::rule_deck_run
        set deck [file join [nr::spice::pdk] libs.tech klayout tech drc run_drc.py]
        set status [catch {exec [python_exe] $deck --path=[file join $::rule_cases deck_cases.gds] \
                               --topcell=deck_cases --run_dir=$::rule_deck_run --no_density --mp=1 2>@1} output]
        set report [file join $::rule_deck_run deck_cases_deck_cases_full.lyrdb]
        if {![file exists $report]} {
            error "the kit deck wrote no report (exit $status): [string range $output end-400 end]"
        }
        exec [python_exe] $::nr_root/tests/cases/rule_layouts.py markers $report
    }
}

proc rule_tiles {} {
    set tiles {}
    foreach line [split [string trim [case_text build tests rules deck_cases.tiles]] \n] {
        lappend tiles $line
    }
    return $tiles
}

proc rule_tile_of {x y} {
    foreach tile [rule_tiles] {
        lassign $tile name x0 y0 x1 y1
        if {$x >= $x0 && $x < $x1 && $y >= $y0 && $y < $y1} {
            return $name
        }
    }
    error "no tile holds ($x $y)"
}

# Rules that our checks fail, per case of deck_cases.gds
proc rule_own_failures {} {
    once rule_own_failures {
        set failures {}
        foreach name {latchup wide_metal} {
            lassign [rule_check $name deck_cases.gds] status output
            if {$status ni {0 1}} {
                error "checks/$name.py did not check deck_cases.gds: $output"
            }
            foreach place [rule_places $output] {
                lassign $place rule value x y verdict
                if {$verdict eq "FAIL"} {
                    dict lappend failures [rule_tile_of $x $y] $rule
                }
            }
        }
        set failures
    }
}

# Rules of ours that the deck flags, per case
proc rule_deck_failures {} {
    set ours {LU.b M1.e M1.f M2.e M3.e M4.e M5.e M2.f M3.f M4.f M5.f TM2.bR}
    set cases [lmap tile [rule_tiles] {lindex $tile 0}]
    set failures {}
    foreach line [split [rule_deck_markers] \n] {
        lassign $line rule cell x0 y0 x1 y1
        if {$rule ni $ours} continue
        if {$cell in $cases} {
            set case $cell
        } else {
            set case [rule_tile_of [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
        }
        if {$rule ni [expr {[dict exists $failures $case] ? [dict get $failures $case] : {}}]} {
            dict lappend failures $case $rule
        }
    }
    return $failures
}

test kit_deck_runs_the_latchup_and_wide_metal_rules {
    rule_deck_markers
    set log [case_text build tests rules deck deck_cases_deck_cases_main.log]
    foreach rule {LU.b M1.e M1.f M2.e M3.e M4.e M5.e M2.f M3.f M4.f M5.f TM2.bR} {
        if {[string first "Executing rule $rule\n" $log] < 0} {
            error "the kit deck did not run $rule with our options"
        }
    }
}

foreach {case rules} {
    m1e_past {M1.e}
    m1f_past {M1.f}
    mne_past {M2.e M3.e M4.e M5.e}
    mnf_past {M2.f M3.f M4.f M5.f}
    tm2_past {TM2.bR}
    mne_wide_pair_past {M2.e}
    lu_past {LU.b}
    lu_wholly_past {LU.b}
} {
    test kit_deck_agrees_on_$case [list apply {{case rules} {
        set ours [rule_own_failures]
        set found [expr {[dict exists $ours $case] ? [lsort [dict get $ours $case]] : {}}]
        expect_equal [lsort $rules] $found "rules our checks fail in $case"
        set deck [rule_deck_failures]
        set flagged [expr {[dict exists $deck $case] ? [dict get $deck $case] : {}}]
        foreach rule $rules {
            if {$rule ni $flagged} {
                error "the kit deck does not flag $rule in $case, where our check fails it"
            }
        }
    }} $case $rules]
}

test kit_deck_agrees_on_the_cases_just_inside {
    set ours [rule_own_failures]
    set deck [rule_deck_failures]
    foreach case {m1e_inside m1f_inside mne_inside mnf_inside tm2_inside lu_inside} {
        if {[dict exists $ours $case]} {
            error "our checks fail [dict get $ours $case] in $case"
        }
        if {[dict exists $deck $case]} {
            error "the kit deck flags [dict get $deck $case] in $case"
        }
    }
}
