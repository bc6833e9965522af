# Writes the stage array's entry of layout/primitives/nr_caparray.params from the sizing
#
#   tclsh tools/stage_map.tcl build/sizing/sizes.tcl layout/primitives/nr_caparray.params
#
# Each stage takes two pairs of neighbouring columns in the order
# AABBCCDD-DDCCBBAA, one pair on each side of a dummy column in the centre,
# so that every stage lies on the array's centre and sees the same number of
# other nets beside its columns. The left pair holds the top bit and the
# right pair the other bits, each bit as one rectangle of units whose bottom
# plates are joined, largest first from the top. Bit 0 and one C0 unit share
# the last row. Every run of units ends on extra space, so that no joined
# plate faces a plate of another bit of its stage across a minimum gap. The
# rest of C0 is one large MIM over each pair, above the top-plate buses, of
# the height that the sizing gives.

namespace eval nr::stagemap {
    variable stages {A B C D}
    variable pair_order {A B C D}
    variable begin "# stage array: written by tools/stage_map.tcl from the sizing, do not edit"
    variable end "# end of the stage array"
    # extra space at each end of a run (um)
    variable run_gap 1.55
}

proc nr::stagemap::fail {message} {
    return -code error -errorcode {NINRAMP STAGEMAP} "stage map: $message"
}

# Rows of the right pair from the top: the label of its left and right unit
proc nr::stagemap::right_rows {stage bits} {
    set rows {}
    for {set bit [expr {$bits - 2}]} {$bit >= 1} {incr bit -1} {
        for {set k 0} {$k < (1 << ($bit - 1))} {incr k} {
            lappend rows [list $stage$bit $stage$bit]
        }
    }
    lappend rows [list ${stage}0 ${stage}C]
    return $rows
}

# Map rows after which a run of the right pairs ends, -1 for the top
proc nr::stagemap::run_ends {bits} {
    set ends {-1}
    set row -1
    for {set bit [expr {$bits - 2}]} {$bit >= 1} {incr bit -1} {
        incr row [expr {1 << ($bit - 1)}]
        lappend ends $row
    }
    lappend ends [expr {$row + 1}]
    return $ends
}

# The map as rows of labels, the capacitors' nets, the gaps and the fixed row
proc nr::stagemap::build {unit c0_height bits} {
    variable stages
    variable pair_order
    variable run_gap
    if {![string is double -strict $c0_height] || $c0_height < 2 * $unit} {
        nr::stagemap::fail "the C0 MIM height must be a number of at least two units ([expr {2 * $unit}] um), not '$c0_height'"
    }
    if {abs($c0_height * 200 - round($c0_height * 200)) > 1e-6} {
        nr::stagemap::fail "the C0 MIM height $c0_height um is off the 5 nm grid"
    }
    if {![string is integer -strict $bits] || $bits < 3 || $bits > 8} {
        nr::stagemap::fail "bits must be from 3 to 8, not '$bits'"
    }
    set rows [expr {1 << ($bits - 2)}]

    # columns: left pairs, the centre dummy, right pairs in mirror order
    set column_stages {}
    foreach stage $pair_order {
        lappend column_stages $stage $stage
    }
    lappend column_stages -
    foreach stage [lreverse $pair_order] {
        lappend column_stages $stage $stage
    }
    set columns [llength $column_stages]

    set grid {}
    for {set row 0} {$row < $rows} {incr row} {
        set line {}
        set seen [dict create]
        foreach stage $column_stages {
            if {$stage eq "-"} {
                lappend line -
                continue
            }
            dict incr seen $stage
            set count [dict get $seen $stage]
            if {$count <= 2} {
                lappend line $stage[expr {$bits - 1}]
            } else {
                lappend line [lindex [nr::stagemap::right_rows $stage $bits] $row [expr {$count - 3}]]
            }
        }
        lappend grid $line
    }

    set caps {}
    set number 1
    foreach stage $stages {
        lappend caps ${stage}C [list top C$number bottom VSS]
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend caps $stage$bit [list top C$number switch TRIM$bit bottom B${number}_$bit]
        }
        incr number
    }

    set gaps {}
    foreach row [nr::stagemap::run_ends $bits] {
        lappend gaps $row $run_gap
    }

    # C0 less its unit in the grid, half over each pair, as the sizing's
    # nr::array::c0 counts it
    set height [format %.3f $c0_height]
    set fixed_map [lmap stage $column_stages {expr {$stage eq "-" ? "-" : "${stage}C"}}]
    return [list $rows $columns $caps $grid $gaps [list height $height map $fixed_map]]
}

# The entry as it stands in the parameter file, between its two marker lines
proc nr::stagemap::entry {unit c0_height bits} {
    variable begin
    variable end
    lassign [nr::stagemap::build $unit $c0_height $bits] rows columns caps grid gaps fixed
    set lines [list $begin "nr_caparray_stage \{unit $unit rows $rows columns $columns lanes all"]
    lappend lines "    gaps \{$gaps\}"
    lappend lines "    fixed \{height [dict get $fixed height] map \{[dict get $fixed map]\}\}"
    lappend lines "    caps \{"
    foreach {label nets} $caps {
        lappend lines "        $label \{$nets\}"
    }
    lappend lines "    \}" "    map \{"
    foreach row $grid {
        lappend lines "        \{[join $row]\}"
    }
    lappend lines "    \}\}" $end
    return [join $lines \n]
}

proc nr::stagemap::write {sizes_file params_file} {
    variable begin
    variable end
    if {![file readable $sizes_file]} {
        nr::stagemap::fail "cannot read $sizes_file: run make sizing"
    }
    set sizes [source $sizes_file]
    if {![dict exists $sizes capacitor]} {
        nr::stagemap::fail "$sizes_file has no capacitor entry"
    }
    set capacitor [dict get $sizes capacitor]
    set entry [nr::stagemap::entry [dict get $capacitor unit_side] [dict get $capacitor c0_height] [dict get $capacitor bits]]

    set handle [open $params_file r]
    set text [read $handle]
    close $handle
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        nr::stagemap::fail "$params_file has no stage array between its marker lines"
    }
    set text "[string range $text 0 [expr {$first - 1}]]$entry[string range $text [expr {$last + [string length $end]}] end]"
    set handle [open $params_file w]
    puts -nonewline $handle $text
    close $handle
}

if {[info exists argv0] && [file tail $argv0] eq "stage_map.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tools/stage_map.tcl SIZES PARAMS"
        exit 2
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    source $root/layout/lib/nr.tcl
    source $root/layout/primitives/nr_caparray.tcl
    source $root/sizing/clock.tcl
    if {[catch {nr::stagemap::write {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
