# Writes the stage array's entry of layout/primitives/nr_caparray.params from the sizing
#
#   tclsh tools/stage_map.tcl build/sizing/sizes.tcl layout/primitives/nr_caparray.params
#
# Four stages share the array, four columns each in the order ABCDABCD-DCBADCBA,
# so that the columns of every stage mirror about a dummy column in the
# centre. No two columns of a stage are neighbours, so every stage sees the
# same number of other nets beside its straps. Within a stage
# every label is placed in pairs that are point-symmetric about the centre.
# Bit 0 and C0 have odd counts, so bit 0 takes the stage's position nearest
# the centre and one C0 unit its mirror.

namespace eval nr::stagemap {
    variable stages {A B C D}
    variable column_order {A B C D A B C D - D C B A D C B A}
    variable begin "# stage array: written by tools/stage_map.tcl from the sizing, do not edit"
    variable end "# end of the stage array"
}

proc nr::stagemap::fail {message} {
    return -code error -errorcode {NINRAMP STAGEMAP} "stage map: $message"
}

# Labels of one stage with their unit counts: C0, then bits 0 up
proc nr::stagemap::counts {stage c0_units bits} {
    set counts [list ${stage}C $c0_units]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend counts $stage$bit [expr {1 << $bit}]
    }
    return $counts
}

# Spread labels over a run of slots, each as evenly as its count allows
proc nr::stagemap::spread {counts slots} {
    set total 0
    foreach {label count} $counts {
        incr total $count
    }
    if {$total != $slots} {
        nr::stagemap::fail "$total units for $slots slots"
    }
    set placed [dict create]
    foreach {label count} $counts {
        dict set placed $label 0
    }
    set sequence {}
    for {set slot 0} {$slot < $slots} {incr slot} {
        set best {}
        set best_lag {}
        foreach {label count} $counts {
            if {[dict get $placed $label] >= $count} continue
            set lag [expr {($slot + 0.5) * $count / double($slots) - [dict get $placed $label]}]
            if {$best eq {} || $lag > $best_lag} {
                set best $label
                set best_lag $lag
            }
        }
        lappend sequence $best
        dict incr placed $best
    }
    return $sequence
}

# The map as rows of labels, and the capacitors' nets
proc nr::stagemap::build {c0_units bits} {
    variable stages
    variable column_order
    if {![string is integer -strict $c0_units] || $c0_units < 1 || $c0_units % 2 == 0} {
        nr::stagemap::fail "C0 must be an odd number of units, not '$c0_units'"
    }
    if {![string is integer -strict $bits] || $bits < 1 || $bits > 8} {
        nr::stagemap::fail "bits must be from 1 to 8, not '$bits'"
    }
    set per_stage [expr {$c0_units + (1 << $bits) - 1}]
    if {$per_stage % 4 != 0} {
        nr::stagemap::fail "$per_stage units a stage do not fill four columns"
    }
    set rows [expr {$per_stage / 4}]
    set columns [llength $column_order]
    set grid [lrepeat $rows [lrepeat $columns -]]

    set index 0
    foreach stage $stages {
        set mine [lsearch -all $column_order $stage]
        set half [lrange $mine 0 1]

        # bit 0 nearest the centre, C0 at its mirror
        set centre_row [expr {($rows - 1) / 2}]
        set near [lindex $half end]
        lset grid $centre_row $near ${stage}0
        lset grid [expr {$rows - 1 - $centre_row}] [expr {$columns - 1 - $near}] ${stage}C

        set slots {}
        for {set row 0} {$row < $rows} {incr row} {
            foreach column $half {
                if {$row == $centre_row && $column == $near} continue
                lappend slots [list $row $column]
            }
        }
        set counts {}
        foreach {label count} [nr::stagemap::counts $stage $c0_units $bits] {
            if {$label eq "${stage}0"} continue
            if {$label eq "${stage}C"} {
                set count [expr {$count - 1}]
            }
            lappend counts $label [expr {$count / 2}]
        }
        foreach slot $slots label [nr::stagemap::spread $counts [llength $slots]] {
            lassign $slot row column
            lset grid $row $column $label
            lset grid [expr {$rows - 1 - $row}] [expr {$columns - 1 - $column}] $label
        }
        incr index
    }

    set caps {}
    set number 1
    foreach stage $stages {
        lappend caps ${stage}C [list top C$number bottom VSS]
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend caps $stage$bit [list top C$number switch TRIM$bit]
        }
        incr number
    }
    return [list $rows $columns $caps $grid]
}

# The entry as it stands in the parameter file, between its two marker lines
proc nr::stagemap::entry {unit c0_units bits} {
    variable begin
    variable end
    lassign [nr::stagemap::build $c0_units $bits] rows columns caps grid
    set lines [list $begin "nr_caparray_stage \{unit $unit rows $rows columns $columns" "    caps \{"]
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
    set entry [nr::stagemap::entry [dict get $capacitor unit_side] [dict get $capacitor c0_units] [dict get $capacitor bits]]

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
    if {[catch {nr::stagemap::write {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
