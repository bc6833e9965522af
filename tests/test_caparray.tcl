# Unit MIM arrays: parameter checks, netlists, centroids and the stage map

set caparray_cases $::nr_root/tests/cases
set caparray_cells [nr::read_params $::nr_root/layout/primitives/nr_caparray.params]
source $::nr_root/tools/stage_map.tcl

foreach {cell pattern} {
    nr_caparray_under_mim      "*unit side 1.1 um is under the kit's MIM minimum*"
    nr_caparray_mim_area       "*unit side 1.14 um is under the kit's MIM minimum*1.3 um2*"
    nr_caparray_no_landing     "*unit side 1.995 um is under 2.000 um, the least that lands a TopVia2*"
    nr_caparray_over_max       "*unit side 30.005 um is over 30.000 um*"
    nr_caparray_off_grid       "*2.582 um is off the 5 nm grid*"
    nr_caparray_short_map      "*the map has 2 rows, not 3*"
    nr_caparray_long_row       "*row 1 of the map has 3 units, not 2*"
    nr_caparray_unknown_label  "*row 1 of the map names 'C', which is no capacitor*"
    nr_caparray_unused_cap     "*capacitor C has no unit in the map*"
    nr_caparray_mixed_column   "*column 0 holds top plates PA and PB*"
    nr_caparray_both_bottoms   "*either switches its bottom plates or brings them out*"
    nr_caparray_no_bottom      "*capacitor A needs a bottom net or a switch gate*"
    nr_caparray_no_top         "*capacitor A has no top net*"
    nr_caparray_cap_key        "*capacitor A has an unknown key 'value'*"
    nr_caparray_lower_net      "*net 'pa' of A is not an upper-case name*"
    nr_caparray_top_vss        "*capacitor A has its top plate on VSS*"
    nr_caparray_bad_label      "*'1A' is not a capacitor label*"
    nr_caparray_mixed_bottoms  "*either switches its bottom plates or brings them out*"
    nr_caparray_switch_w       "*unit switch is drawn at w = 0.3 um*not 0.5 by 0.13*"
    nr_caparray_switch_l       "*unit switch is drawn at w = 0.3 um*not 0.3 by 0.125*"
    nr_caparray_switch_long    "*unit switch is drawn at w = 0.3 um*not 0.3 by 0.505*"
    nr_caparray_too_many_lanes "*column 0 needs 7 lanes*but a 2.000 um unit fits 6*"
    nr_caparray_dummy_mixed    "*column 1 mixes dummies (-) and capacitors*"
    nr_caparray_no_map         "*missing parameter 'map'*"
    nr_caparray_no_unit        "*missing parameter 'unit'*"
    nr_caparray_zero_rows      "*rows must be an integer from 1 to 64, not '0'*"
    nr_caparray_no_dummies     "*dummies must be an integer from 1 to 2, not '0'*"
    nr_caparray_garbled_caps   "*caps must pair each label with its nets*"
    nr_caparray_unknown_key    "*unknown parameter 'side'*"
    nr_caparray_joined_apart   "*units of A, which joins its bottom plates, do not fill one rectangle*"
    nr_caparray_joined_vss     "*A joins its bottom plates on VSS, which is no net of its own*"
    nr_caparray_joined_gate    "*A joins its bottom plates on T0, which is no net of its own*"
    nr_caparray_joined_twice   "*capacitors A and B both join their bottom plates on NA*"
    nr_caparray_joined_top     "*PB is both a top net and a joined bottom net*"
    nr_caparray_lanes_word     "*lanes must be used or all, not 'some'*"
    nr_caparray_lanes_all_over "*column 0 needs 7 lanes*but a 2.000 um unit fits 6*"
    nr_caparray_gap_odd        "*gaps must pair map rows with extra space in um*"
    nr_caparray_gap_row_low    "*a row of gaps must be an integer from -1 to 1, not '-2'*"
    nr_caparray_gap_row_high   "*a row of gaps must be an integer from -1 to 1, not '2'*"
    nr_caparray_gap_size       "*the gap below row 0 is 20.005 um, not from 0 to 20 um*"
    nr_caparray_gap_negative   "*the gap below row 0 is -0.005 um, not from 0 to 20 um*"
    nr_caparray_fixed_keys     "*fixed must give height and map*"
    nr_caparray_fixed_low      "*fixed MIMs are 1.995 um high, not from 2 to 75 um*"
    nr_caparray_fixed_high     "*fixed MIMs are 75.005 um high, not from 2 to 75 um*"
    nr_caparray_fixed_short    "*the fixed row has 1 labels, not 2*"
    nr_caparray_fixed_unknown  "*the fixed row names 'X', which is no capacitor*"
    nr_caparray_fixed_switched "*fixed capacitor B must have its bottom plate on VSS*"
    nr_caparray_fixed_lead_out "*fixed capacitor B must have its bottom plate on VSS*"
    nr_caparray_fixed_net      "*column 0 of the fixed row is on PB over a column on PA*"
    nr_caparray_fixed_dummy    "*column 1 of the fixed row is 'B' over '-', but dummies stand over dummies*"
    nr_caparray_fixed_area     "*fixed MIM A from column 0 is over the kit's 5625 um2 (MIM.g)*"
} {
    test refuse_$cell [list expect_refused caparray $caparray_cases/bad_caparray.params $cell $pattern]
}

# Just inside each limit
foreach cell {nr_caparray_min_unit nr_caparray_max_unit nr_caparray_lanes_full nr_caparray_switch_long nr_caparray_dummy_column
              nr_caparray_joined nr_caparray_gap_ends nr_caparray_fixed_limits nr_caparray_fixed_tall nr_caparray_fixed_largest} {
    test accept_$cell [list apply {{file cell} {
        set params [dict get [nr::read_params $file] $cell]
        set geometry [nr::caparray::build $params]
        if {[llength [dict get $geometry shapes]] == 0} {
            error "no shapes"
        }
        nr::caparray::netlist $cell $params
    }} $caparray_cases/edge_caparray.params $cell]
}

# Devices of a typed netlist: {name plus minus w l} for each MIM, and the
# switches as {name drain gate source bulk w l ng}
proc caparray_devices {text cell} {
    lassign [subckt_body $text $cell] ports lines
    set mims {}
    set switches {}
    foreach line $lines {
        if {[regexp {^(X\S+) (\S+) (\S+) cap_cmim w=([0-9.]+)u l=([0-9.]+)u$} $line -> name plus minus w l]} {
            lappend mims [list $name $plus $minus [expr {$w + 0}] [expr {$l + 0}]]
        } elseif {[regexp {^(X\S+) (\S+) (\S+) (\S+) (\S+) sg13_lv_nmos w=([0-9.]+)u l=([0-9.]+)u ng=([0-9]+)$} \
                       $line -> name d g s b w l ng]} {
            lappend switches [list $name $d $g $s $b [expr {$w + 0}] [expr {$l + 0}] $ng]
        } else {
            error "unparsed line '$line'"
        }
    }
    return [list $ports $mims $switches]
}

# Count of MIMs between each pair of plates, as a sorted list of "plus minus count"
proc caparray_pairs {mims} {
    set counts [dict create]
    foreach mim $mims {
        lassign $mim name plus minus
        if {[string match B* $minus] && $minus ne "B"} {
            set minus B*
        }
        dict incr counts "$plus $minus"
    }
    return [lsort [lmap key [dict keys $counts] {list {*}$key [dict get $counts $key]}]]
}

test netlist_nr_caparray_s {
    set text [nr::caparray::netlist nr_caparray_s [dict get $caparray_cells nr_caparray_s]]
    lassign [caparray_devices $text nr_caparray_s] ports mims switches
    expect_equal {PA PB NA NB VSS} $ports "ports"
    expect_equal 36 [llength $mims] "MIM units, 20 of them dummies"
    expect_equal {} $switches "switches"
    expect_equal {{PA NA 8} {PB NB 8} {VSS VSS 20}} [caparray_pairs $mims] "plates"
    foreach mim $mims {
        expect_equal {2.58 2.58} [lrange $mim 3 4] "size of [lindex $mim 0]"
    }
}

test netlist_nr_caparray_l {
    set text [nr::caparray::netlist nr_caparray_l [dict get $caparray_cells nr_caparray_l]]
    lassign [caparray_devices $text nr_caparray_l] ports mims switches
    expect_equal {PA PB PC PD NA NB NC ND VSS} $ports "ports"
    expect_equal 1156 [llength $mims] "MIM units, 132 of them dummies"
    expect_equal {{PA NA 256} {PB NB 256} {PC NC 256} {PD ND 256} {VSS VSS 132}} [caparray_pairs $mims] "plates"
}

# The stage array takes its counts from the sizing: 2^j units of bit j a
# stage on one joined bottom net with one switch of 2^j fingers of 0.3/0.13
# um, and C0 as one unit in the grid and two large MIMs of the sizing's C0
# height. Each large MIM spans a pair of columns, 2 x unit + 1.65 um wide
# (pitch of unit + 2 x 0.6 + 0.45 um, plus a unit), so at 2.75 um and 37 um
# it is 1.5 x 7.15 x 37 + 0.08 x 44.15 = 400.357 fF, and C0 is 11.784 +
# 2 x 400.357 = 812.50 fF, the sizing's c0_ff
test netlist_nr_caparray_stage {
    set sizes [nr::schematic::sizes]
    set capacitor [dict get $sizes capacitor]
    set height [dict get $capacitor c0_height]
    set bits [dict get $capacitor bits]
    set side [dict get $capacitor unit_side]
    set text [nr::caparray::netlist nr_caparray_stage [dict get $caparray_cells nr_caparray_stage]]
    lassign [caparray_devices $text nr_caparray_stage] ports mims switches
    expect_equal {C1 C2 C3 C4 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VSS} $ports "ports"
    expect_equal [expr {4 * $bits}] [llength $switches] "switches"
    foreach switch $switches {
        lassign $switch name d g s b w l ng
        if {![regexp {^B([1-4])_([0-9])$} $d -> stage bit]} {
            error "switch $name drains $d, which is no joined bottom net"
        }
        expect_equal [list TRIM$bit VSS VSS [expr {0.3 * (1 << $bit)}] 0.13 [expr {1 << $bit}]] \
            [list $g $s $b $w $l $ng] "switch $name"
    }
    set unit [expr {1.5 * $side * $side + 0.16 * $side}]
    set width [expr {2 * $side + 1.65}]
    set c0 [expr {$unit + 2 * (1.5 * $width * $height + 0.08 * ($width + $height))}]
    if {abs($c0 / [dict get $capacitor c0_ff] - 1) > 0.0005} {
        error "C0 of $c0 fF from the unit and height differs from the sizing's [dict get $capacitor c0_ff] fF"
    }
    foreach stage {1 2 3 4} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            set units [lsearch -all -inline -index 2 [lsearch -all -inline -index 1 $mims C$stage] B${stage}_$bit]
            expect_equal [expr {1 << $bit}] [llength $units] "units of stage $stage bit $bit"
            foreach mim $units {
                expect_equal [list $side $side] [lrange $mim 3 4] "size of [lindex $mim 0]"
            }
        }
        set fixed [lsearch -all -inline -index 2 [lsearch -all -inline -index 1 $mims C$stage] VSS]
        set shapes [lsort -real -index 0 [lmap mim $fixed {lrange $mim 3 4}]]
        expect_equal 3 [llength $shapes] "C0 MIMs of stage $stage"
        foreach shape $shapes expected [list [list $side $side] [list $width $height] [list $width $height]] {
            foreach found $shape size $expected {
                if {abs($found - $size) > 1e-6} {
                    error "C0 MIMs of stage $stage are [join $shapes {, }] um, expected [join $expected {, }]"
                }
            }
        }
        set total 0.0
        foreach mim $fixed {
            lassign $mim name plus minus w l
            set total [expr {$total + 1.5 * $w * $l + 0.08 * ($w + $l)}]
        }
        if {abs($total / $c0 - 1) > 1e-9} {
            error "C0 of stage $stage is $total fF in the model, not $c0 fF"
        }
    }
}

# Centroids: every capacitor of the two-capacitor array, and every stage of
# the stage array, with each label of an even count on the array's centre
proc caparray_by_top {params} {
    set caps [dict get $params caps]
    set placement {}
    foreach unit [nr::caparray::placement $params] {
        lassign $unit label row x y
        lappend placement [list [dict get $caps $label top] $row $x $y]
    }
    return $placement
}

proc caparray_centre {placement} {
    set xs [lmap unit $placement {lindex $unit 2}]
    set ys [lmap unit $placement {lindex $unit 3}]
    return [list [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}] \
                 [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]]
}

test centroid_nr_caparray_s {
    set placement [caparray_by_top [dict get $caparray_cells nr_caparray_s]]
    nr::centroid::check $placement PA PB 5
}

test centroid_nr_caparray_l {
    set placement [caparray_by_top [dict get $caparray_cells nr_caparray_l]]
    foreach other {PB PC PD} {
        nr::centroid::check $placement PA $other 5
    }
}

# Every stage, and its large C0 MIMs, lies on the array's centre. Each bit
# of every stage takes the same rows, so that a gradient along the columns
# moves all four stages alike.
test centroid_nr_caparray_stage {
    set params [dict get $caparray_cells nr_caparray_stage]
    set placement [caparray_by_top $params]
    foreach other {C2 C3 C4} {
        nr::centroid::check $placement C1 $other 5
    }
    lassign [caparray_centre $placement] cx cy
    foreach net {C1 C2 C3 C4} {
        lassign [nr::centroid::of $placement $net] x y
        if {abs($x - $cx) > 5} {
            error "$net lies at x = $x, off the array's centre $cx"
        }
    }
    foreach stage {A B C D} {
        set fixed [lsearch -all -inline -index 0 [nr::caparray::fixed_placement $params] ${stage}C]
        expect_equal 2 [llength $fixed] "fixed MIMs of stage $stage"
        set x [expr {([lindex $fixed 0 1] + [lindex $fixed 1 1]) / 2.0}]
        if {abs($x - $cx) > 5} {
            error "the fixed MIMs of stage $stage lie at x = $x, off the centre $cx"
        }
    }
    set labels [nr::caparray::placement $params]
    for {set bit 0} {$bit < 6} {incr bit} {
        set rows {}
        foreach stage {A B C D} {
            lappend rows [lsort -integer -unique [lmap unit [lsearch -all -inline -index 0 $labels $stage$bit] {lindex $unit 1}]]
        }
        expect_equal [lrepeat 4 [lindex $rows 0]] $rows "rows of bit $bit"
    }
}

# A unit moved from A to B in the two-capacitor array is seen
test centroid_catches_a_swapped_unit {
    set params [dict get $caparray_cells nr_caparray_s]
    set params [dict merge $params {caps {A {top PA bottom NA} B {top PB bottom NB}}}]
    dict set params columns 4
    dict set params map {{A B B A} {A B B A} {A B B A} {A A B A}}
    expect_error "*column 1 holds top plates PA and PB*" {nr::caparray::check $params}
    dict set params map {{A B B A} {A B B A} {A B B A} {A B B B}}
    expect_error "*column 3 holds top plates PA and PB*" {nr::caparray::check $params}
    dict set params map {{A A B B} {A A B B} {A A B B} {A A B B}}
    set placement [caparray_by_top $params]
    expect_error "*PA and PB lie*" {nr::centroid::check $placement PA PB 5}
    expect_error "*PB and PA lie*" {nr::centroid::check $placement PB PA 5}
}

# The committed stage entry is the one that tools/stage_map.tcl writes from
# the sizing
test stage_map_matches_the_sizing {
    set capacitor [dict get [nr::schematic::sizes] capacitor]
    set entry [nr::stagemap::entry [dict get $capacitor unit_side] [dict get $capacitor c0_height] [dict get $capacitor bits]]
    set text [case_text layout primitives nr_caparray.params]
    if {[string first $entry $text] < 0} {
        error "layout/primitives/nr_caparray.params differs from tools/stage_map.tcl: run it on build/sizing/sizes.tcl"
    }
}

# The C0 MIM must be at least two units high and on the 5 nm grid
test stage_map_refuses_bad_sizes {
    expect_error "*C0 MIM height must be a number of at least two units (5.16 um), not '2'*" {nr::stagemap::build 2.58 2 6}
    expect_error "*C0 MIM height must be a number of at least two units (5.16 um), not 'x'*" {nr::stagemap::build 2.58 x 6}
    expect_error "*C0 MIM height must be a number of at least two units (5.16 um), not '5.155'*" {nr::stagemap::build 2.58 5.155 6}
    nr::stagemap::build 2.58 5.16 6
    expect_error "*C0 MIM height 37.002 um is off the 5 nm grid*" {nr::stagemap::build 2.58 37.002 6}
    nr::stagemap::build 2.58 37.005 6
    expect_error "*bits must be from 3 to 8, not '2'*" {nr::stagemap::build 2.58 37 2}
    expect_error "*bits must be from 3 to 8, not '9'*" {nr::stagemap::build 2.58 37 9}
    nr::stagemap::build 2.58 37 3
    nr::stagemap::build 2.58 37 8
}

test stage_map_needs_its_markers {
    set scratch [file join $::nr_root build tests stage_map]
    file delete -force $scratch
    file mkdir $scratch
    set handle [open $scratch/sizes.tcl w]
    puts $handle {return {capacitor {unit_side 2.58 c0_height 44.385 bits 6}}}
    close $handle
    set handle [open $scratch/plain.params w]
    puts $handle "nr_caparray_s {unit 2.58}"
    close $handle
    expect_error "*has no stage array between its marker lines*" {nr::stagemap::write $scratch/sizes.tcl $scratch/plain.params}
    expect_error "*cannot read $scratch/none.tcl*" {nr::stagemap::write $scratch/none.tcl $scratch/plain.params}
    set handle [open $scratch/garbled.tcl w]
    puts $handle {return {resistor {units 30}}}
    close $handle
    expect_error "*has no capacitor entry*" {nr::stagemap::write $scratch/garbled.tcl $scratch/plain.params}
}

# Runs of the right pair from the top, and where they end
test stage_map_runs {
    expect_equal [list {*}{{A4 A4} {A4 A4} {A4 A4} {A4 A4} {A4 A4} {A4 A4} {A4 A4} {A4 A4} {A3 A3} {A3 A3} {A3 A3}
                           {A3 A3} {A2 A2} {A2 A2} {A1 A1} {A0 AC}}] [nr::stagemap::right_rows A 6] "rows of six bits"
    expect_equal {{B1 B1} {B0 BC}} [nr::stagemap::right_rows B 3] "rows of three bits"
    expect_equal {-1 7 11 13 14 15} [nr::stagemap::run_ends 6] "run ends of six bits"
    expect_equal {-1 0 1} [nr::stagemap::run_ends 3] "run ends of three bits"
}

# The fixed row is drawn at the sizing's C0 height, to the nm
test stage_map_mim_height {
    expect_equal 44.385 [dict get [lindex [nr::stagemap::build 2.58 44.385 6] 5] height] "height"
    expect_equal 37.000 [dict get [lindex [nr::stagemap::build 2.75 37 6] 5] height] "height of a whole number"
    expect_equal 5.160 [dict get [lindex [nr::stagemap::build 2.58 5.16 3] 5] height] "height of the smallest MIM"
}

# Magic stops on a refused cell and writes no file
test caparray_magic_writes_nothing {
    expect_generator_refuses caparray nr_caparray_mixed_column $caparray_cases/bad_caparray.params \
        "*column 0 holds top plates PA and PB*"
}

# The capacitance bench on the typed netlists, where no wiring is added,
# reads every capacitor as its MIMs at the kit's 1.5 fF/um2 and 40 aF/um: a
# stage at code 63 is 64 units and the two C0 MIMs of the sizing's height
test cap_bench_reads_the_typed_arrays {
    set limits [nr::spice::read_limits $::nr_root/signoff/primitives.limits.toml]
    set corner [lindex [dict get $limits corners] [lsearch -index 1 [dict get $limits corners] tt]]
    set cells {}
    foreach cell {nr_caparray_s nr_caparray_l nr_caparray_stage} {
        append cells [nr::caparray::netlist $cell [dict get $caparray_cells $cell]]
    }
    set deck [case_text bench primitives_cap.sp]
    set title [string first \n $deck]
    set deck "[string range $deck 0 $title].include corner.spice\n.include arrays.spice\n[string range $deck [expr {$title + 1}] end]"
    set folder [file join $::nr_root build tests cap_bench]
    file delete -force $folder
    file mkdir $folder
    nr::spice::write_file $folder/bench.sp $deck
    set names {caparray_s_a_ff caparray_s_b_ff caparray_l_a_ff caparray_l_d_ff
               stage_c1_code63_ff stage_c4_code63_ff stage_spread_pct caparray_s_match_pct}
    set figures [nr::spice::run $folder $folder/bench.sp \
        [dict create corner.spice [nr::spice::corner_lines $corner] arrays.spice $cells] $names]

    set unit [expr {1.5 * 2.58 * 2.58 + 0.04 * 4 * 2.58}]
    set capacitor [dict get [nr::schematic::sizes] capacitor]
    set side [dict get $capacitor unit_side]
    set width [expr {2 * $side + 1.65}]
    set height [dict get $capacitor c0_height]
    set stage_unit [expr {1.5 * $side * $side + 0.04 * 4 * $side}]
    set stage [expr {64 * $stage_unit + 2 * (1.5 * $width * $height + 0.04 * 2 * ($width + $height))}]
    foreach {name expected} [list caparray_s_a_ff [expr {8 * $unit}] caparray_s_b_ff [expr {8 * $unit}] \
                                 caparray_l_a_ff [expr {256 * $unit}] caparray_l_d_ff [expr {256 * $unit}] \
                                 stage_c1_code63_ff $stage stage_c4_code63_ff $stage] {
        set found [dict get $figures $name]
        if {abs($found / $expected - 1) > 0.002} {
            error "$name is $found fF, expected $expected fF"
        }
    }
    foreach name {stage_spread_pct caparray_s_match_pct} {
        if {abs([dict get $figures $name]) > 0.01} {
            error "$name is [dict get $figures $name] on identical capacitors"
        }
    }
}
