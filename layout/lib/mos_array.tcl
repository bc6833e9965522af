# Matched MOS arrays: rows of two-finger units on shared diffusion
#
# Each unit is two gate fingers around its own drain, and neighbouring units
# share a source column, so a row reads S g D g S g D g S ... Dummy fingers
# at both ends of a row have gate, source and drain on the source net. Every
# source and drain column carries first metal up to horizontal Metal2 tracks
# over the row; gates are strapped on Metal1 above (side top) or below (side
# bottom) the row, and each net is gathered on a vertical Metal3 spine at the
# left or right. An n+ tap ring in the n-well and a p+ substrate ring close
# the cell.

namespace eval nr::array {
    # pitches and clearances of the array (nm)
    variable sd_width 420
    variable sd_end 360
    variable track_width 260
    variable track_pitch 500
    variable column_width 260
    variable pad_height 300
    variable strap_height 260
    variable strap_gap 220
    variable row_gap 400
    variable spine_width 300
    variable spine_pitch 700
    variable spine_clear 800
    variable ring_clear 600
    variable ring_width 500
    # n-well beyond the n+ ring (NW.e 0.24 um), p+ ring beyond the well (NW.f 0.24 um)
    variable well_margin 300
    variable sub_gap 300
}

# Finger sequence of one row: a list of gates {label side} and the nets of
# the source and drain columns between them (one more than the gates).
proc nr::array::row_fingers {pattern units source dummies} {
    set gates {}
    set columns [list $source]
    for {set i 0} {$i < $dummies} {incr i} {
        lappend gates [list dummy top]
        lappend columns $source
    }
    foreach label [split $pattern ""] {
        set unit [dict get $units $label]
        set side [dict get $unit side]
        lappend gates [list $label $side]
        lappend columns [dict get $unit drain]
        lappend gates [list $label $side]
        lappend columns $source
    }
    for {set i 0} {$i < $dummies} {incr i} {
        lappend gates [list dummy top]
        lappend columns $source
    }
    return [list $gates $columns]
}

# Placement of every unit: {label row x y}, x and y at the centre of the
# unit's drain column in the array's own frame (first diffusion at x = 0,
# first row's diffusion centre at y = 0, rows going down).
proc nr::array::placement {spec} {
    set geometry [nr::array::frame $spec]
    return [dict get $geometry placement]
}

# Row and column positions, before any shape is made
proc nr::array::frame {spec} {
    variable sd_width
    variable sd_end
    variable track_pitch
    variable strap_gap
    variable strap_height
    variable pad_height
    variable row_gap

    set wf [dict get $spec wf]
    set l [dict get $spec l]
    set tracks [dict get $spec tracks]

    # column half height: the diffusion contact, or the tracks with their vias
    set track_span [expr {([llength $tracks] - 1) * $track_pitch / 2 + [nr::via_reach]}]
    set column_half [expr {max($wf / 2 - 20, $track_span)}]
    set column_half [nr::snap_up $column_half]

    # gate pads sit above and below the columns
    set pad_offset [expr {$column_half + $strap_gap + $strap_height / 2}]
    set row_half [expr {$pad_offset + $pad_height / 2}]
    set row_pitch [expr {2 * $row_half + $row_gap}]

    set rows {}
    set placement {}
    set row_index 0
    foreach pattern [dict get $spec rows] {
        lassign [nr::array::row_fingers $pattern [dict get $spec units] \
                     [dict get $spec source] [dict get $spec dummies]] gates columns
        set y [expr {-$row_index * $row_pitch}]

        lassign [nr::finger_row 0 [llength $gates] $l $sd_width $sd_end] gate_x column_x diff_x1

        set i 0
        foreach gate $gates {
            set label [lindex $gate 0]
            if {$label ne "dummy" && $i + 1 < [llength $gates]
                && [lindex $gates [expr {$i + 1}] 0] eq $label
                && [lindex $columns [expr {$i + 1}]] ne [dict get $spec source]} {
                lappend placement [list $label $row_index [lindex $column_x [expr {$i + 1}]] $y]
            }
            incr i
        }

        lappend rows [dict create y $y gates $gates columns $columns \
                          gate_x $gate_x column_x $column_x diff_x1 $diff_x1]
        incr row_index
    }
    return [dict create rows $rows placement $placement column_half $column_half \
                pad_offset $pad_offset row_half $row_half]
}

# Every shape, pin and the placement of a matched array
proc nr::array::build {spec} {
    variable track_width
    variable track_pitch
    variable column_width
    variable pad_height
    variable strap_height
    variable spine_width
    variable spine_pitch
    variable spine_clear
    variable ring_clear
    variable ring_width
    variable well_margin
    variable sub_gap
    upvar 0 ::nr::rule rule

    set type [dict get $spec type]
    if {$type ne "pmos"} {
        nr::fail "array: only pmos arrays are drawn so far, not '$type'"
    }
    set wf [dict get $spec wf]
    set l [dict get $spec l]
    set source [dict get $spec source]
    set tracks [dict get $spec tracks]
    set frame [nr::array::frame $spec]
    set column_half [dict get $frame column_half]
    set pad_offset [dict get $frame pad_offset]

    set reach [nr::via_reach]
    set shapes {}
    set strap_ends {}
    set track_ends {}
    set connections {}

    foreach row [dict get $frame rows] {
        set y [dict get $row y]
        set gates [dict get $row gates]
        set columns [dict get $row columns]
        set gate_x [dict get $row gate_x]
        set column_x [dict get $row column_x]
        set diff_x1 [dict get $row diff_x1]
        set diff_y0 [expr {$y - $wf / 2}]
        set diff_y1 [expr {$diff_y0 + $wf}]

        # diffusion
        lappend shapes [nr::rect pdiff 0 $diff_y0 $diff_x1 $diff_y1]

        # source and drain columns
        set column_y0 [expr {$y - $column_half}]
        set column_y1 [expr {$y + $column_half}]
        foreach x $column_x net $columns {
            lappend shapes [nr::rect pdc [expr {$x - $rule(cont) / 2}] [expr {$diff_y0 + $rule(cont_diff)}] \
                                [expr {$x + $rule(cont) / 2}] [expr {$diff_y1 - $rule(cont_diff)}]]
            lappend shapes [nr::rect m1 [expr {$x - $column_width / 2}] $column_y0 \
                                [expr {$x + $column_width / 2}] $column_y1]
            set track [lsearch $tracks $net]
            if {$track < 0} {
                nr::fail "array: net $net has no track"
            }
            set track_y [expr {$y + ([llength $tracks] - 1) * $track_pitch / 2 - $track * $track_pitch}]
            lappend shapes {*}[nr::via m1 $x $track_y]
            dict lappend track_ends [list $net $track_y] $x
        }

        # gates, their pads and straps
        set pads {}
        foreach gate $gates x $gate_x {
            lassign $gate label side
            set net [expr {$label eq "dummy" ? $source : [dict get $spec units $label gate]}]
            set sign [expr {$side eq "top" ? 1 : -1}]
            set pad_y [expr {$y + $sign * $pad_offset}]
            set widen [expr {max(0, ($pad_height - $l) / 2)}]
            set pad_x0 [expr {$x - $widen}]
            set pad_x1 [expr {$x + $l + $widen}]
            if {$sign > 0} {
                lappend shapes [nr::rect poly $x [expr {$diff_y0 - $rule(poly_ext)}] [expr {$x + $l}] $pad_y]
            } else {
                lappend shapes [nr::rect poly $x $pad_y [expr {$x + $l}] [expr {$diff_y1 + $rule(poly_ext)}]]
            }
            lappend shapes [nr::rect poly $pad_x0 [expr {$pad_y - $pad_height / 2}] $pad_x1 [expr {$pad_y + $pad_height / 2}]]
            lappend shapes [nr::rect pc [expr {$pad_x0 + $rule(poly_cont)}] [expr {$pad_y - $rule(cont) / 2}] \
                                [expr {$pad_x1 - $rule(poly_cont)}] [expr {$pad_y + $rule(cont) / 2}]]
            set group [expr {$label eq "dummy" ? ($x < $diff_x1 / 2 ? "dummy_left" : "dummy_right") : $net}]
            dict lappend pads [list $group $side $net $pad_y] [list [expr {$pad_x0 + 20}] [expr {$pad_x1 - 20}]]
        }

        dict for {key spans} $pads {
            lassign $key group side net pad_y
            set x0 [lindex [lsort -integer -index 0 $spans] 0 0]
            set x1 [lindex [lsort -integer -index 1 $spans] end 1]

            # dummy gates strap to the outer source column of their end
            if {$group eq "dummy_left"} {
                set outer [lindex $column_x 0]
                set x0 [expr {$outer - $column_width / 2}]
                lappend shapes [nr::rect m1 $x0 $column_y1 [expr {$outer + $column_width / 2}] $pad_y]
            } elseif {$group eq "dummy_right"} {
                set outer [lindex $column_x end]
                set x1 [expr {$outer + $column_width / 2}]
                lappend shapes [nr::rect m1 [expr {$outer - $column_width / 2}] $column_y1 $x1 $pad_y]
            }
            lappend shapes [nr::rect m1 $x0 [expr {$pad_y - $strap_height / 2}] $x1 [expr {$pad_y + $strap_height / 2}]]
            if {![string match dummy* $group]} {
                lappend strap_ends [list $net $pad_y $x0 $x1]
            }
        }
    }

    # spines: inner one first on each side
    set array_x0 0
    set array_x1 [tcl::mathfunc::max {*}[lmap row [dict get $frame rows] {dict get $row diff_x1}]]
    set spine_x {}
    set i 0
    foreach net [dict get $spec spines left] {
        dict set spine_x $net [expr {$array_x0 - $spine_clear - $i * $spine_pitch}]
        incr i
    }
    set i 0
    foreach net [dict get $spec spines right] {
        dict set spine_x $net [expr {$array_x1 + $spine_clear + $i * $spine_pitch}]
        incr i
    }

    # tracks run to their spines, or span their own columns
    dict for {key xs} $track_ends {
        lassign $key net track_y
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - $reach}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + $reach}]
        if {[dict exists $spine_x $net]} {
            set sx [dict get $spine_x $net]
            if {$sx < $x0} {set x0 [expr {$sx - $spine_width / 2}]}
            if {$sx > $x1} {set x1 [expr {$sx + $spine_width / 2}]}
            lappend shapes {*}[nr::via m2 $sx $track_y]
            lappend connections [list $net $track_y]
        }
        lappend shapes [nr::rect m2 $x0 [expr {$track_y - $track_width / 2}] $x1 [expr {$track_y + $track_width / 2}]]
        dict lappend track_spans $net [list $x0 $x1 $track_y]
    }

    # gate straps reach their spines on Metal2
    foreach strap $strap_ends {
        lassign $strap net pad_y x0 x1
        if {![dict exists $spine_x $net]} {
            nr::fail "array: gate net $net has no spine"
        }
        set sx [dict get $spine_x $net]
        if {$sx < $x0} {
            set vx [expr {$x0 + $reach}]
            lappend shapes {*}[nr::via m1 $vx $pad_y]
            lappend shapes [nr::rect m2 [expr {$sx - $spine_width / 2}] [expr {$pad_y - $strap_height / 2}] \
                                [expr {$vx + $reach}] [expr {$pad_y + $strap_height / 2}]]
        } else {
            set vx [expr {$x1 - $reach}]
            lappend shapes {*}[nr::via m1 $vx $pad_y]
            lappend shapes [nr::rect m2 [expr {$vx - $reach}] [expr {$pad_y - $strap_height / 2}] \
                                [expr {$sx + $spine_width / 2}] [expr {$pad_y + $strap_height / 2}]]
        }
        lappend shapes {*}[nr::via m2 $sx $pad_y]
        lappend connections [list $net $pad_y]
    }

    # spines
    set pins {}
    dict for {net sx} $spine_x {
        set ys [lmap c $connections {if {[lindex $c 0] ne $net} continue; lindex $c 1}]
        if {![llength $ys]} {
            nr::fail "array: spine $net connects to nothing"
        }
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - 250}]
        set y1 [expr {[tcl::mathfunc::max {*}$ys] + 250}]
        set x0 [expr {$sx - $spine_width / 2}]
        set x1 [expr {$sx + $spine_width / 2}]
        lappend shapes [nr::rect m3 $x0 $y0 $x1 $y1]
        lappend pins [list $net m3 $x0 $y0 $x1 $y1]
    }

    # n+ tap ring in the n-well, p+ ring in the substrate
    lassign [nr::bbox $shapes] cx0 cy0 cx1 cy1
    set rx0 [expr {$cx0 - $ring_clear}]
    set ry0 [expr {$cy0 - $ring_clear}]
    set rx1 [expr {$cx1 + $ring_clear}]
    set ry1 [expr {$cy1 + $ring_clear}]
    lappend shapes {*}[nr::tap_ring ntap $rx0 $ry0 $rx1 $ry1 $ring_width]
    set rings [list [list ntap [dict get $spec well] $rx0 $ry0 $rx1 $ry1 $ring_width]]
    set wx0 [expr {$rx0 - $ring_width - $well_margin}]
    set wy0 [expr {$ry0 - $ring_width - $well_margin}]
    set wx1 [expr {$rx1 + $ring_width + $well_margin}]
    set wy1 [expr {$ry1 + $ring_width + $well_margin}]
    lappend shapes [nr::rect nwell $wx0 $wy0 $wx1 $wy1]
    set sx0 [expr {$wx0 - $sub_gap}]
    set sy0 [expr {$wy0 - $sub_gap}]
    set sx1 [expr {$wx1 + $sub_gap}]
    set sy1 [expr {$wy1 + $sub_gap}]
    lappend shapes {*}[nr::tap_ring ptap $sx0 $sy0 $sx1 $sy1 $ring_width]
    lappend rings [list ptap [dict get $spec substrate] $sx0 $sy0 $sx1 $sy1 $ring_width]

    # tracks on the well net reach the tap ring
    set well [dict get $spec well]
    if {[dict exists $track_spans $well]} {
        foreach span [dict get $track_spans $well] {
            lassign $span x0 x1 track_y
            set left [expr {$rx0 - $ring_width / 2}]
            set right [expr {$rx1 + $ring_width / 2}]
            lappend shapes [nr::rect m2 [expr {$left - $reach}] [expr {$track_y - $track_width / 2}] \
                                [expr {$right + $reach}] [expr {$track_y + $track_width / 2}]]
            lappend shapes {*}[nr::via m1 $left $track_y] {*}[nr::via m1 $right $track_y]
        }
    }

    lappend pins [list $well m1 [expr {$rx0 - $ring_width}] $ry0 $rx0 $ry1]
    lappend pins [list [dict get $spec substrate] m1 [expr {$sx0 - $ring_width}] $sy0 $sx0 $sy1]

    # the cell's lower left corner goes to the origin
    set dx [expr {-($sx0 - $ring_width)}]
    set dy [expr {-($sy0 - $ring_width)}]
    return [nr::move_geometry [dict create shapes $shapes pins $pins rings $rings \
                                   placement [dict get $frame placement]] $dx $dy]
}
