# Unit cap_cmim array with a dummy ring, several capacitors interleaved by column
#
# A dummy (-) in the map fills a whole column, which then screens its two
# neighbours from each other.
#
# Every unit is a square MIM with its own Metal5 bottom plate. Top plates are
# gathered per column on a TopMetal2 strap, so each column holds one top net,
# and the straps of a net meet on a TopMetal1 bus above the array. Each bottom
# plate drops through a via stack at a tab below its MIM: to the VSS rail of
# its row, to a Metal2 lane of its column, or to the drain of a unit NMOS
# switch under the tab whose gate takes a lane. Switch, tab and stack are the
# same for every unit, so a trim bit's switch and bottom-plate wiring grow
# with its weight.
#
# A switched capacitor that names a bottom net as well has its bottom plates
# joined: its units fill one rectangle of the map, which one Metal5 plate
# covers, so that their unit switches are in parallel. Extra space can be
# put between rows, and a row of large fixed MIMs (C0) can sit above the
# top-plate buses, each under the straps of the columns below it.

namespace eval nr::caparray {
    variable required {unit rows columns caps map}

    # MIM rules of the kit (nm): MIM.a and MIM.f, and the largest unit we draw
    variable mim_min 1140
    variable mim_min_area 1300000
    variable unit_max 30000
    # a TopVia2 with its 0.5 um TopMetal1 enclosure must land on the unit
    variable unit_min 2000

    # unit cell (nm)
    variable plate_margin 600
    variable tab 1100
    # TopMetal1 over neighbouring MIMs keeps TM1.b
    variable plate_gap 450
    variable drop_x 360
    variable drop_y -910
    variable rail_offset 480
    variable lane_first 510
    variable lane_pitch 460
    variable lane_width 200

    # outside the units
    variable bus_pitch 600
    variable bus_width 260
    variable tm1_bus_width 2000
    variable tm1_bus_space 1700
    variable tm1_strap 1640
    variable tm2_strap 2000
    variable top_via 1900
    variable ring_clear 1000
    variable ring_width 500
}

proc nr::caparray::defaults {} {
    return {dummies 1 switch {w 0.3 l 0.13} gaps {} lanes used fixed {}}
}

# Validated parameters: unit side in nm, the map as rows of labels (top row
# first), and the nets derived from the capacitors
proc nr::caparray::check {params} {
    variable required
    variable mim_min
    variable mim_min_area
    variable unit_max
    variable unit_min
    set p [nr::merge_params caparray [nr::caparray::defaults] $required $params]
    dict with p {}

    set side [nr::nm $unit]
    if {$side < $mim_min || $side * $side < $mim_min_area} {
        nr::fail "caparray: unit side $unit um is under the kit's MIM minimum (1.14 um and 1.3 um2, MIM.a and MIM.f)"
    }
    if {$side < $unit_min} {
        nr::fail "caparray: unit side $unit um is under [nr::um $unit_min] um, the least that lands a TopVia2 on the unit"
    }
    if {$side > $unit_max} {
        nr::fail "caparray: unit side $unit um is over [nr::um $unit_max] um"
    }
    nr::require_integer caparray rows $rows 1 64
    nr::require_integer caparray columns $columns 1 64
    nr::require_integer caparray dummies $dummies 1 2

    # capacitors
    if {[catch {dict size $caps}] || [llength $caps] % 2 != 0 || [dict size $caps] == 0} {
        nr::fail "caparray: caps must pair each label with its nets"
    }
    set switched 0
    set lead_out 0
    set joined_nets [dict create]
    dict for {label nets} $caps {
        if {![regexp {^[A-Za-z][A-Za-z0-9]*$} $label]} {
            nr::fail "caparray: '$label' is not a capacitor label (a letter, then letters or digits)"
        }
        if {[catch {dict size $nets}] || ![dict exists $nets top]} {
            nr::fail "caparray: capacitor $label has no top net"
        }
        foreach key [dict keys $nets] {
            if {$key ni {top bottom switch}} {
                nr::fail "caparray: capacitor $label has an unknown key '$key'"
            }
        }
        if {![dict exists $nets bottom] && ![dict exists $nets switch]} {
            nr::fail "caparray: capacitor $label needs a bottom net or a switch gate"
        }
        foreach key {top bottom switch} {
            if {[dict exists $nets $key] && ![regexp {^[A-Z][A-Z0-9_]*$} [dict get $nets $key]]} {
                nr::fail "caparray: net '[dict get $nets $key]' of $label is not an upper-case name"
            }
        }
        if {[dict get $nets top] eq "VSS"} {
            nr::fail "caparray: capacitor $label has its top plate on VSS"
        }
        if {[dict exists $nets switch]} {
            incr switched
            if {[dict exists $nets bottom]} {
                set joined [dict get $nets bottom]
                if {$joined eq "VSS" || $joined eq [dict get $nets switch]} {
                    nr::fail "caparray: capacitor $label joins its bottom plates on $joined, which is no net of its own"
                }
                if {[dict exists $joined_nets $joined]} {
                    nr::fail "caparray: capacitors [dict get $joined_nets $joined] and $label both join their bottom plates on $joined"
                }
                dict set joined_nets $joined $label
            }
        } elseif {[dict get $nets bottom] ne "VSS"} {
            incr lead_out
        }
    }
    foreach net [dict keys $joined_nets] {
        dict for {label nets} $caps {
            if {[dict get $nets top] eq $net} {
                nr::fail "caparray: $net is both a top net and a joined bottom net"
            }
        }
    }
    if {$switched && $lead_out} {
        nr::fail "caparray: an array either switches its bottom plates or brings them out, not both"
    }

    # unit switch
    if {[catch {dict size $switch}] || ![dict exists $switch w] || ![dict exists $switch l]} {
        nr::fail "caparray: switch must give w and l"
    }
    set switch_w [nr::nm [dict get $switch w]]
    set switch_l [nr::nm [dict get $switch l]]
    if {$switch_w != 300 || $switch_l < 130 || $switch_l > 500} {
        nr::fail "caparray: the unit switch is drawn at w = 0.3 um and l from 0.13 to 0.5 um, not [dict get $switch w] by [dict get $switch l]"
    }

    # map
    if {[catch {llength $map} count] || $count != $rows} {
        nr::fail "caparray: the map has [expr {[catch {llength $map}] ? "no list of" : $count}] rows, not $rows"
    }
    set index 0
    foreach line $map {
        if {[llength $line] != $columns} {
            nr::fail "caparray: row $index of the map has [llength $line] units, not $columns"
        }
        foreach label $line {
            if {$label ne "-" && ![dict exists $caps $label]} {
                nr::fail "caparray: row $index of the map names '$label', which is no capacitor"
            }
        }
        incr index
    }
    for {set column 0} {$column < $columns} {incr column} {
        set labels [lsort -unique [lmap line $map {lindex $line $column}]]
        if {"-" in $labels && [llength $labels] > 1} {
            nr::fail "caparray: column $column mixes dummies (-) and capacitors, but a dummy inside the map fills its column"
        }
    }
    dict for {label nets} $caps {
        if {[lsearch -exact [concat {*}$map] $label] < 0} {
            nr::fail "caparray: capacitor $label has no unit in the map"
        }
    }

    # one top net a column
    for {set column 0} {$column < $columns} {incr column} {
        if {[lindex $map 0 $column] eq "-"} continue
        set tops [lsort -unique [lmap line $map {dict get $caps [lindex $line $column] top}]]
        if {[llength $tops] != 1} {
            nr::fail "caparray: column $column holds top plates [join $tops { and }], but every column holds one top net"
        }
    }

    # lanes of each column must fit beside its stack
    if {$lanes ni {used all}} {
        nr::fail "caparray: lanes must be used or all, not '$lanes'"
    }
    set lanes_max [nr::caparray::lanes_fit $side]
    for {set column 0} {$column < $columns} {incr column} {
        set labels [lsearch -all -inline -not -exact [lmap line $map {lindex $line $column}] -]
        set needed [nr::caparray::lanes_of $caps $lanes $labels]
        if {[llength $needed] > $lanes_max} {
            nr::fail "caparray: column $column needs [llength $needed] lanes ([join $needed {, }]) but a [nr::um $side] um unit fits $lanes_max"
        }
    }

    # joined bottom plates: each label one solid rectangle of the map
    dict set p joined {}
    dict for {label nets} $caps {
        if {![dict exists $nets switch] || ![dict exists $nets bottom]} continue
        set rows_used {}
        set columns_used {}
        set count 0
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                if {[lindex $map $row $column] eq $label} {
                    lappend rows_used $row
                    lappend columns_used $column
                    incr count
                }
            }
        }
        set row0 [tcl::mathfunc::min {*}$rows_used]
        set row1 [tcl::mathfunc::max {*}$rows_used]
        set column0 [tcl::mathfunc::min {*}$columns_used]
        set column1 [tcl::mathfunc::max {*}$columns_used]
        if {($row1 - $row0 + 1) * ($column1 - $column0 + 1) != $count} {
            nr::fail "caparray: the units of $label, which joins its bottom plates, do not fill one rectangle of the map"
        }
        dict set p joined $label [list $row0 $column0 $row1 $column1]
    }

    # extra space below map rows, -1 for the space above row 0
    if {[catch {dict size $gaps}] || [llength $gaps] % 2 != 0} {
        nr::fail "caparray: gaps must pair map rows with extra space in um"
    }
    set gap_nm [dict create]
    dict for {row gap} $gaps {
        nr::require_integer caparray "a row of gaps" $row -1 [expr {$rows - 1}]
        set extra [nr::nm $gap]
        if {$extra < 0 || $extra > 20000} {
            nr::fail "caparray: the gap below row $row is $gap um, not from 0 to 20 um"
        }
        dict set gap_nm $row $extra
    }
    dict set p gap_nm $gap_nm

    # fixed MIMs above the top-plate buses
    if {$fixed ne ""} {
        nr::caparray::check_fixed $p
    }

    dict set p side $side
    dict set p switch_w $switch_w
    dict set p switch_l $switch_l
    return $p
}

# The fixed row: a height and one label a map column, where a run of one
# label is one MIM across its columns and - a dummy strip. Each column keeps
# the top net of the column below it, because one strap serves both.
proc nr::caparray::check_fixed {p} {
    set fixed [dict get $p fixed]
    set caps [dict get $p caps]
    set map [dict get $p map]
    set columns [dict get $p columns]
    if {[catch {dict size $fixed}] || ![dict exists $fixed height] || ![dict exists $fixed map]
        || [dict size $fixed] != 2} {
        nr::fail "caparray: fixed must give height and map"
    }
    set height [nr::nm [dict get $fixed height]]
    if {$height < 2000 || $height > 75000} {
        nr::fail "caparray: the fixed MIMs are [dict get $fixed height] um high, not from 2 to 75 um"
    }
    set row [dict get $fixed map]
    if {[catch {llength $row} count] || $count != $columns} {
        nr::fail "caparray: the fixed row has [expr {[catch {llength $row}] ? "no list of" : $count}] labels, not $columns"
    }
    for {set column 0} {$column < $columns} {incr column} {
        set label [lindex $row $column]
        set below [lindex $map 0 $column]
        if {$label eq "-" || $below eq "-"} {
            if {$label ne $below} {
                nr::fail "caparray: column $column of the fixed row is '$label' over '$below', but dummies stand over dummies"
            }
            continue
        }
        if {![dict exists $caps $label]} {
            nr::fail "caparray: the fixed row names '$label', which is no capacitor"
        }
        set nets [dict get $caps $label]
        if {[dict exists $nets switch] || [dict get $nets bottom] ne "VSS"} {
            nr::fail "caparray: fixed capacitor $label must have its bottom plate on VSS"
        }
        if {[dict get $nets top] ne [dict get $caps $below top]} {
            nr::fail "caparray: column $column of the fixed row is on [dict get $nets top] over a column on [dict get $caps $below top]"
        }
    }
    foreach run [nr::caparray::fixed_runs $p] {
        lassign $run label column0 width
        if {$width / 1000.0 * $height / 1000.0 > 5625} {
            nr::fail "caparray: fixed MIM $label from column $column0 is over the kit's 5625 um2 (MIM.g)"
        }
    }
}

# Runs of the fixed row as {label first_column width_nm}, dummies included
proc nr::caparray::fixed_runs {p} {
    set row [dict get [dict get $p fixed] map]
    lassign [nr::caparray::pitch [nr::nm [dict get $p unit]]] pitch_x
    set side [nr::nm [dict get $p unit]]
    set runs {}
    set column 0
    while {$column < [llength $row]} {
        set label [lindex $row $column]
        set last $column
        if {$label ne "-"} {
            while {$last + 1 < [llength $row] && [lindex $row [expr {$last + 1}]] eq $label} {
                incr last
            }
        }
        lappend runs [list $label $column [expr {($last - $column) * $pitch_x + $side}]]
        set column [expr {$last + 1}]
    }
    return $runs
}

# Lanes of a column that holds these labels: with lanes all, every switch
# gate of the array in a column that holds any unit
proc nr::caparray::lanes_of {caps mode labels} {
    if {$mode eq "all" && [llength $labels]} {
        set labels [dict keys $caps]
    }
    return [nr::caparray::column_lanes $caps [lsort -unique $labels]]
}

# Lanes a column needs: switch gates, and bottom nets other than VSS
proc nr::caparray::column_lanes {caps labels} {
    set lanes {}
    foreach label $labels {
        set nets [dict get $caps $label]
        if {[dict exists $nets switch]} {
            lappend lanes [dict get $nets switch]
        } elseif {[dict get $nets bottom] ne "VSS"} {
            lappend lanes [dict get $nets bottom]
        }
    }
    return [lsort -unique $lanes]
}

proc nr::caparray::pitch {side} {
    variable plate_margin
    variable tab
    variable plate_gap
    return [list [expr {$side + 2 * $plate_margin + $plate_gap}] [expr {$side + $plate_margin + $tab + $plate_gap}]]
}

# A lane's via pad must clear the gate stub of the next column's switch
proc nr::caparray::lanes_fit {side} {
    variable lane_first
    variable lane_pitch
    lassign [nr::caparray::pitch $side] pitch_x
    set last [expr {$pitch_x - 725}]
    return [expr {max(0, ($last - $lane_first) / $lane_pitch + 1)}]
}

# Ports: top nets, brought-out bottom nets, switch gates, then VSS
proc nr::caparray::port_list {params} {
    set p [nr::caparray::check $params]
    set tops {}
    set bottoms {}
    set gates {}
    dict for {label nets} [dict get $p caps] {
        lappend tops [dict get $nets top]
        if {[dict exists $nets switch]} {
            lappend gates [dict get $nets switch]
        } elseif {[dict get $nets bottom] ne "VSS"} {
            lappend bottoms [dict get $nets bottom]
        }
    }
    set ports {}
    foreach net [concat $tops $bottoms $gates] {
        if {$net ni $ports} {
            lappend ports $net
        }
    }
    lappend ports VSS
    return $ports
}

# Every unit of the grid, dummies included: {kind label row column}, with
# row 0 at the top of the grid and kind unit or dummy
proc nr::caparray::grid {p} {
    set ring [dict get $p dummies]
    set total_rows [expr {[dict get $p rows] + 2 * $ring}]
    set total_columns [expr {[dict get $p columns] + 2 * $ring}]
    set cells {}
    for {set row 0} {$row < $total_rows} {incr row} {
        for {set column 0} {$column < $total_columns} {incr column} {
            set map_row [expr {$row - $ring}]
            set map_column [expr {$column - $ring}]
            if {$map_row < 0 || $map_row >= [dict get $p rows] || $map_column < 0 || $map_column >= [dict get $p columns]
                || [lindex [dict get $p map] $map_row $map_column] eq "-"} {
                lappend cells [list dummy {} $row $column]
            } else {
                lappend cells [list unit [lindex [dict get $p map] $map_row $map_column] $row $column]
            }
        }
    }
    return [list $total_rows $total_columns $cells]
}

# Lower left corner of a unit's MIM; the extra space of a gap lifts every
# row above it
proc nr::caparray::origin {p total_rows row column} {
    lassign [nr::caparray::pitch [dict get $p side]] pitch_x pitch_y
    set y [expr {($total_rows - 1 - $row) * $pitch_y}]
    set ring [dict get $p dummies]
    dict for {gap_row extra} [dict get $p gap_nm] {
        if {$row <= $gap_row + $ring} {
            incr y $extra
        }
    }
    return [list [expr {$column * $pitch_x}] $y]
}

# Centre of every active unit's MIM, as {label row x y}
proc nr::caparray::placement {params} {
    set p [nr::caparray::check $params]
    lassign [nr::caparray::grid $p] total_rows total_columns cells
    set side [dict get $p side]
    set placement {}
    foreach cell $cells {
        lassign $cell kind label row column
        if {$kind ne "unit"} continue
        lassign [nr::caparray::origin $p $total_rows $row $column] x y
        lappend placement [list $label $row [expr {$x + $side / 2}] [expr {$y + $side / 2}]]
    }
    return $placement
}

# Centre and width of every fixed MIM across the row, as {label x width},
# in the grid's coordinates
proc nr::caparray::fixed_placement {params} {
    set p [nr::caparray::check $params]
    if {[dict get $p fixed] eq ""} {
        return {}
    }
    lassign [nr::caparray::grid $p] total_rows
    set placement {}
    foreach run [nr::caparray::fixed_runs $p] {
        lassign $run label column width
        if {$label eq "-"} continue
        lassign [nr::caparray::origin $p $total_rows 0 [expr {$column + [dict get $p dummies]}]] x
        lappend placement [list $label [expr {$x + $width / 2}] $width]
    }
    return $placement
}

# Via stack from Metal1 to a bottom plate's tab, with pads of the minimum area
proc nr::caparray::drop {x y} {
    set shapes {}
    foreach {lower cut upper} {m1 via1 m2 m2 via2 m3 m3 via3 m4 m4 via4 m5} {
        lappend shapes [nr::rect $cut [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]]
    }
    lappend shapes [nr::rect m1 [expr {$x - 145}] [expr {$y - 130}] [expr {$x + 305}] [expr {$y + 130}]]
    foreach layer {m2 m3 m4} {
        lappend shapes [nr::rect $layer [expr {$x - 150}] [expr {$y - 250}] [expr {$x + 150}] [expr {$y + 250}]]
    }
    lappend shapes [nr::rect m5 [expr {$x - 145}] [expr {$y - 130}] [expr {$x + 145}] [expr {$y + 130}]]
    return $shapes
}

proc nr::caparray::mos_contact {layer x y} {
    return [list [nr::rect $layer [expr {$x - 80}] [expr {$y - 80}] [expr {$x + 80}] [expr {$y + 80}]] \
                 [nr::rect m1 [expr {$x - 145}] [expr {$y - 130}] [expr {$x + 145}] [expr {$y + 130}]]]
}

# Unit NMOS switch with its drain at (xd, yd), source to the left, gate pad
# below and a substrate tap left of the source. Returns shapes and the gate
# pad's centre.
proc nr::caparray::switch_shapes {xd yd w l} {
    set half [expr {$w / 2}]
    set gate_x1 [expr {$xd - 190}]
    set gate_x0 [expr {$gate_x1 - $l}]
    set xs [expr {$gate_x0 - 190}]
    set shapes {}
    lappend shapes [nr::rect ndiff [expr {$xs - 150}] [expr {$yd - $half}] [expr {$xd + 150}] [expr {$yd + $half}]]
    lappend shapes {*}[nr::caparray::mos_contact ndc $xd $yd]
    lappend shapes {*}[nr::caparray::mos_contact ndc $xs $yd]

    # gate and its pad
    set pad_top [expr {$yd - $half - 180}]
    set pad_y [expr {$pad_top - 150}]
    set gate_x [expr {($gate_x0 + $gate_x1) / 2}]
    lappend shapes [nr::rect poly $gate_x0 [expr {$pad_top}] $gate_x1 [expr {$yd + $half + 180}]]
    lappend shapes [nr::rect poly [expr {$gate_x - 150}] [expr {$pad_y - 150}] [expr {$gate_x + 150}] $pad_top]
    lappend shapes {*}[nr::caparray::mos_contact pc $gate_x $pad_y]

    # substrate tap, large enough for Act.d and pSD.k
    set tap_x [expr {$xs - 640}]
    lappend shapes [nr::rect psd [expr {$tap_x - 240}] [expr {$yd - 240}] [expr {$tap_x + 240}] [expr {$yd + 240}]]
    lappend shapes {*}[nr::caparray::mos_contact psc $tap_x $yd]
    return [list $shapes $gate_x $pad_y $xs $tap_x]
}

proc nr::caparray::build {params} {
    variable plate_margin
    variable tab
    variable drop_x
    variable drop_y
    variable rail_offset
    variable lane_first
    variable lane_pitch
    variable lane_width
    variable bus_pitch
    variable bus_width
    variable tm1_bus_width
    variable tm1_bus_space
    variable tm1_strap
    variable tm2_strap
    variable top_via
    variable ring_clear
    variable ring_width

    set p [nr::caparray::check $params]
    set side [dict get $p side]
    set caps [dict get $p caps]
    set ring [dict get $p dummies]
    lassign [nr::caparray::pitch $side] pitch_x pitch_y
    lassign [nr::caparray::grid $p] total_rows total_columns cells
    set reach [nr::via_reach]
    set half [expr {$side / 2}]

    # lanes of every grid column, at x offsets from the column's MIM
    set column_lanes [dict create]
    for {set column 0} {$column < $total_columns} {incr column} {
        set labels {}
        foreach cell $cells {
            lassign $cell kind label row grid_column
            if {$kind eq "unit" && $grid_column == $column} {
                lappend labels $label
            }
        }
        dict set column_lanes $column [nr::caparray::lanes_of $caps [dict get $p lanes] $labels]
    }

    set shapes {}
    set lane_ends [dict create]
    set strap_ends [dict create]
    set column_top [dict create]
    foreach cell $cells {
        lassign $cell kind label row column
        lassign [nr::caparray::origin $p $total_rows $row $column] x0 y0
        set xd [expr {$x0 + $drop_x}]
        set yd [expr {$y0 + $drop_y}]
        set rail_y [expr {$yd + $rail_offset}]

        # MIM, its contact field and the bottom plate with its tab
        lappend shapes [nr::rect m5 [expr {$x0 - $plate_margin}] [expr {$y0 - $tab}] \
                            [expr {$x0 + $side + $plate_margin}] [expr {$y0 + $side + $plate_margin}]]
        lappend shapes [nr::rect mimcc $x0 $y0 [expr {$x0 + $side}] [expr {$y0 + $side}]]
        lappend shapes {*}[nr::caparray::drop $xd $yd]

        if {$kind eq "dummy"} {
            lappend shapes [nr::rect m1 [expr {$xd - 130}] $yd [expr {$xd + 130}] $rail_y]
            continue
        }

        # top plate up to the column's strap
        set cx [expr {$x0 + $half}]
        set cy [expr {$y0 + $half}]
        set hv [expr {$top_via / 2}]
        lappend shapes [nr::rect via6 [expr {$cx - $hv}] [expr {$cy - $hv}] [expr {$cx + $hv}] [expr {$cy + $hv}]]
        dict lappend strap_ends $column $cy

        # bottom plate
        set nets [dict get $caps $label]
        set lanes [dict get $column_lanes $column]
        if {[dict exists $nets switch]} {
            lassign [nr::caparray::switch_shapes $xd $yd [dict get $p switch_w] [dict get $p switch_l]] \
                switch gate_x pad_y xs tap_x
            lappend shapes {*}$switch
            lappend shapes [nr::rect m1 [expr {$xs - 130}] $yd [expr {$xs + 130}] $rail_y]
            lappend shapes [nr::rect m1 [expr {$tap_x - 130}] $yd [expr {$tap_x + 130}] $rail_y]
            set net [dict get $nets switch]
            set lane_x [expr {$xd + $lane_first + [lsearch $lanes $net] * $lane_pitch}]
            lappend shapes [nr::rect m1 [expr {$gate_x - 145}] [expr {$pad_y - 130}] [expr {$lane_x + $reach}] [expr {$pad_y + 130}]]
            lappend shapes {*}[nr::via m1 $lane_x $pad_y]
            dict lappend lane_ends [list $net $lane_x] $pad_y
            if {![dict exists $column_top $column] || $pad_y > [dict get $column_top $column]} {
                dict set column_top $column $pad_y
            }
        } elseif {[dict get $nets bottom] eq "VSS"} {
            lappend shapes [nr::rect m1 [expr {$xd - 130}] $yd [expr {$xd + 130}] $rail_y]
        } else {
            set net [dict get $nets bottom]
            set lane_x [expr {$xd + $lane_first + [lsearch $lanes $net] * $lane_pitch}]
            lappend shapes [nr::rect m1 [expr {$xd - $reach}] [expr {$yd - 130}] [expr {$lane_x + $reach}] [expr {$yd + 130}]]
            lappend shapes {*}[nr::via m1 $lane_x $yd]
            dict lappend lane_ends [list $net $lane_x] $yd
        }
    }

    # with every lane in every column, each lane runs up to the column's top
    # unit, so that every switched unit has the same lanes under its plate
    if {[dict get $p lanes] eq "all"} {
        dict for {column top} $column_top {
            lassign [nr::caparray::origin $p $total_rows 0 $column] x0
            set lanes [dict get $column_lanes $column]
            foreach net $lanes {
                set lane_x [expr {$x0 + $drop_x + $lane_first + [lsearch $lanes $net] * $lane_pitch}]
                dict lappend lane_ends [list $net $lane_x] $top
            }
        }
    }

    # joined bottom plates: one Metal5 plate over each rectangle of units
    dict for {label box} [dict get $p joined] {
        lassign $box row0 column0 row1 column1
        lassign [nr::caparray::origin $p $total_rows [expr {$row1 + $ring}] [expr {$column0 + $ring}]] x0 y0
        lassign [nr::caparray::origin $p $total_rows [expr {$row0 + $ring}] [expr {$column1 + $ring}]] x1 y1
        lappend shapes [nr::rect m5 [expr {$x0 - $plate_margin}] [expr {$y0 - $tab}] \
                            [expr {$x1 + $side + $plate_margin}] [expr {$y1 + $side + $plate_margin}]]
    }

    # extent of the units
    lassign [nr::caparray::origin $p $total_rows [expr {$total_rows - 1}] 0] grid_x0 grid_y0
    set grid_x0 [expr {$grid_x0 - $plate_margin}]
    set grid_y0 [expr {$grid_y0 - $tab - 700}]
    lassign [nr::caparray::origin $p $total_rows 0 [expr {$total_columns - 1}]] last_x last_y
    set grid_x1 [expr {$last_x + $pitch_x - $plate_margin}]
    set grid_y1 [expr {$last_y + $side + $plate_margin}]

    set inner_x0 [expr {$grid_x0 - $ring_clear}]
    set inner_x1 [expr {$grid_x1 + $ring_clear}]

    # lanes down to one Metal3 bus a net below the units
    set pins {}
    set nets_down [lsort -unique [lmap key [dict keys $lane_ends] {lindex $key 0}]]
    set bus_y [dict create]
    set index 0
    foreach net $nets_down {
        dict set bus_y $net [expr {$grid_y0 - $index * $bus_pitch}]
        incr index
    }
    set bus_spans [dict create]
    dict for {key ys} $lane_ends {
        lassign $key net lane_x
        set y_bus [dict get $bus_y $net]
        set top [expr {[tcl::mathfunc::max {*}$ys] + 130}]
        lappend shapes [nr::rect m2 [expr {$lane_x - $lane_width / 2}] [expr {$y_bus - 130}] \
                            [expr {$lane_x + $lane_width / 2}] $top]
        lappend shapes {*}[nr::via m2 $lane_x $y_bus]
        dict lappend bus_spans $net $lane_x
    }
    dict for {net xs} $bus_spans {
        set y_bus [dict get $bus_y $net]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + $reach}]
        set x0 [expr {$grid_x0 - $ring_clear / 2}]
        lappend shapes [nr::rect m3 $x0 [expr {$y_bus - $bus_width / 2}] $x1 [expr {$y_bus + $bus_width / 2}]]
        lappend pins [list $net m3 $x0 [expr {$y_bus - $bus_width / 2}] [expr {$x0 + 600}] [expr {$y_bus + $bus_width / 2}]]
    }
    set bottom_y [expr {$grid_y0 - [llength $nets_down] * $bus_pitch}]

    # top plates: a TopMetal2 strap a column up to its net's TopMetal1 bus.
    # With a fixed row, VSS guard buses close the stack on both sides, every
    # bus runs the whole width and every strap crosses the whole stack up to
    # the fixed MIM above, so that each net sees the same neighbours.
    set fixed [expr {[dict get $p fixed] ne ""}]
    set tops {}
    dict for {label nets} $caps {
        if {[dict get $nets top] ni $tops} {
            lappend tops [dict get $nets top]
        }
    }
    set bus_nets $tops
    if {$fixed} {
        set bus_nets [list VSS {*}$tops VSS]
    }
    set first_bus [expr {$grid_y1 + $tm1_bus_space + $tm1_bus_width / 2}]
    set bus_step [expr {$tm1_bus_width + $tm1_bus_space}]
    set top_y [expr {$first_bus + ([llength $bus_nets] - 1) * $bus_step + $tm1_bus_width / 2}]
    set fixed_y0 [expr {$top_y + $tm1_bus_space + $tab}]
    if {$fixed} {
        set fixed_height [nr::nm [dict get $p fixed height]]
        set fixed_y1 [expr {$fixed_y0 + $fixed_height}]
        set strap_top [expr {$fixed_y1 - $plate_margin}]
    }
    set hv [expr {$top_via / 2}]
    set top_spans [dict create]
    set all_spans {}
    dict for {column ys} $strap_ends {
        set map_column [expr {$column - $ring}]
        set net [dict get $caps [lindex [dict get $p map] 0 $map_column] top]
        set y_bus [expr {$first_bus + [lsearch $bus_nets $net] * $bus_step}]
        lassign [nr::caparray::origin $p $total_rows 0 $column] x0
        set cx [expr {$x0 + $half}]
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - $hv}]
        set y1 [expr {$fixed ? $strap_top : $y_bus + $tm1_bus_width / 2}]
        lappend shapes [nr::rect m7 [expr {$cx - $tm2_strap / 2}] $y0 [expr {$cx + $tm2_strap / 2}] $y1]
        lappend shapes [nr::rect via6 [expr {$cx - $hv}] [expr {$y_bus - $hv}] [expr {$cx + $hv}] [expr {$y_bus + $hv}]]
        if {$fixed} {
            lappend shapes [nr::rect via6 [expr {$cx - $hv}] [expr {$fixed_y0 + $plate_margin}] [expr {$cx + $hv}] $strap_top]
        }
        dict lappend top_spans $net $cx
        lappend all_spans $cx
    }
    set bus_x0 [expr {$grid_x0 - $ring_clear / 2}]
    foreach net $bus_nets y_bus [lmap index [lsearch -all $bus_nets *] {expr {$first_bus + $index * $bus_step}}] {
        set xs [expr {$fixed ? $all_spans : [dict get $top_spans $net]}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + $tm2_strap / 2}]
        set y0 [expr {$y_bus - $tm1_bus_width / 2}]
        set y1 [expr {$y_bus + $tm1_bus_width / 2}]
        if {$net eq "VSS"} {
            set x1 [expr {$grid_x1 - $pitch_x + $plate_margin + $side}]
            lappend shapes [nr::rect m6 [expr {$grid_x0 + $plate_margin}] $y0 $x1 $y1]
            continue
        }
        lappend shapes [nr::rect m6 $bus_x0 $y0 $x1 $y1]
        lappend pins [list $net m6 $bus_x0 $y0 [expr {$bus_x0 + $tm1_bus_width}] $y1]
    }

    # dummy top plates: TopMetal1 straps over the ring, down to Metal5 at the corners
    set strap_half [expr {$tm1_strap / 2}]
    for {set k 0} {$k < $ring} {incr k} {
        foreach row [list $k [expr {$total_rows - 1 - $k}]] {
            lassign [nr::caparray::origin $p $total_rows $row 0] x0 y0
            lassign [nr::caparray::origin $p $total_rows $row [expr {$total_columns - 1}]] x1
            lappend shapes [nr::rect m6 [expr {$x0 + $half}] [expr {$y0 + $half - $strap_half}] \
                                [expr {$x1 + $half}] [expr {$y0 + $half + $strap_half}]]
        }
        foreach column [list $k [expr {$total_columns - 1 - $k}]] {
            lassign [nr::caparray::origin $p $total_rows [expr {$total_rows - 1}] $column] x0 y0
            lassign [nr::caparray::origin $p $total_rows 0 $column] x1 y1
            lappend shapes [nr::rect m6 [expr {$x0 + $half - $strap_half}] [expr {$y0 + $half}] \
                                [expr {$x0 + $half + $strap_half}] [expr {$y1 + $half}]]
        }
    }
    set dummy_columns {}
    for {set k 0} {$k < $ring} {incr k} {
        lappend dummy_columns $k [expr {$total_columns - 1 - $k}]
    }
    for {set column 0} {$column < [dict get $p columns]} {incr column} {
        if {[lindex [dict get $p map] 0 $column] ne "-"} continue
        set grid_column [expr {$column + $ring}]
        lappend dummy_columns $grid_column
        lassign [nr::caparray::origin $p $total_rows [expr {$total_rows - 1}] $grid_column] x0 y0
        lassign [nr::caparray::origin $p $total_rows 0 $grid_column] x1 y1
        lappend shapes [nr::rect m6 [expr {$x0 + $half - $strap_half}] [expr {$y0 + $half}] \
                            [expr {$x0 + $half + $strap_half}] [expr {$y1 + $half}]]
    }

    # dummy columns carry a VSS TopMetal2 strap as well, so that every
    # active strap has a strap beside it on both sides; with a fixed row the
    # strap goes on up over the guard buses to the column's dummy strip
    foreach column $dummy_columns {
        lassign [nr::caparray::origin $p $total_rows [expr {$total_rows - 1}] $column] x0 y0
        lassign [nr::caparray::origin $p $total_rows 0 $column] x1 y1
        set cx [expr {$x0 + $half}]
        set y_end [expr {$fixed ? $strap_top : $y1 + $half + $hv}]
        lappend shapes [nr::rect m7 [expr {$cx - $tm2_strap / 2}] [expr {$y0 + $half - $hv}] \
                            [expr {$cx + $tm2_strap / 2}] $y_end]
        set ties [list [expr {$y0 + $half}] [expr {$y1 + $half}]]
        if {$fixed} {
            lappend ties $first_bus [expr {$first_bus + ([llength $bus_nets] - 1) * $bus_step}]
            lappend shapes [nr::rect via6 [expr {$cx - $hv}] [expr {$fixed_y0 + $plate_margin}] [expr {$cx + $hv}] $strap_top]
        }
        foreach y $ties {
            lappend shapes [nr::rect via6 [expr {$cx - $hv}] [expr {$y - $hv}] [expr {$cx + $hv}] [expr {$y + $hv}]]
        }
    }

    # fixed MIMs above the buses, bottom plates on a VSS rail of their own
    if {$fixed} {
        set fixed_runs [nr::caparray::fixed_runs $p]
        set ring_runs {}
        for {set k 0} {$k < $ring} {incr k} {
            lappend ring_runs [list - [expr {$k - $ring}] $side]
            lappend ring_runs [list - [expr {$total_columns - 1 - $k - $ring}] $side]
        }
        foreach run [concat $fixed_runs $ring_runs] {
            lassign $run label map_column width
            set column [expr {$map_column + $ring}]
            lassign [nr::caparray::origin $p $total_rows 0 $column] x0
            lappend shapes [nr::rect m5 [expr {$x0 - $plate_margin}] [expr {$fixed_y0 - $tab}] \
                                [expr {$x0 + $width + $plate_margin}] [expr {$fixed_y1 + $plate_margin}]]
            lappend shapes [nr::rect mimcc $x0 $fixed_y0 [expr {$x0 + $width}] $fixed_y1]
            for {set x $x0} {$x < $x0 + $width} {incr x $pitch_x} {
                set xd [expr {$x + $drop_x}]
                set yd [expr {$fixed_y0 + $drop_y}]
                lappend shapes {*}[nr::caparray::drop $xd $yd]
                lappend shapes [nr::rect m1 [expr {$xd - 130}] $yd [expr {$xd + 130}] [expr {$yd + $rail_offset}]]
            }
        }
    }
    foreach corner [list [list [expr {$total_rows - 1}] 0 -1] [list [expr {$total_rows - 1}] [expr {$total_columns - 1}] 1]] {
        lassign $corner row column sense
        lassign [nr::caparray::origin $p $total_rows $row $column] x0 y0
        set cy [expr {$y0 + $half}]
        set edge [expr {$sense < 0 ? $x0 - $plate_margin : $x0 + $side + $plate_margin}]
        set far [expr {$edge + $sense * 2000}]
        set vx [expr {$edge + $sense * 1000}]
        lappend shapes [nr::rect m5 $edge [expr {$cy - 1000}] $far [expr {$cy + 1000}]]
        lappend shapes [nr::rect m6 [expr {$x0 + $half}] [expr {$cy - $strap_half}] $far [expr {$cy + $strap_half}]]
        lappend shapes [nr::rect via5 [expr {$vx - 310}] [expr {$cy - 310}] [expr {$vx + 310}] [expr {$cy + 310}]]
    }

    # substrate ring, with a VSS rail a row across it
    set ring_x0 [expr {$inner_x0 - 1200}]
    set ring_x1 [expr {$inner_x1 + 1200}]
    set ring_y0 [expr {$bottom_y - $ring_clear}]
    set ring_y1 [expr {$fixed ? $fixed_y1 + $plate_margin + $ring_clear : $top_y + $ring_clear}]
    lappend shapes {*}[nr::tap_ring ptap $ring_x0 $ring_y0 $ring_x1 $ring_y1 $ring_width]
    set rings [list [list ptap VSS $ring_x0 $ring_y0 $ring_x1 $ring_y1 $ring_width]]
    set rails {}
    for {set row 0} {$row < $total_rows} {incr row} {
        lassign [nr::caparray::origin $p $total_rows $row 0] x0 y0
        lappend rails [expr {$y0 + $drop_y + $rail_offset}]
    }
    if {$fixed} {
        lappend rails [expr {$fixed_y0 + $drop_y + $rail_offset}]
    }
    foreach rail_y $rails {
        lappend shapes [nr::rect m1 $ring_x0 [expr {$rail_y - 130}] $ring_x1 [expr {$rail_y + 130}]]
    }
    lappend pins [list VSS m1 [expr {$ring_x0 - $ring_width}] $ring_y0 $ring_x0 $ring_y1]

    # lower left corner to the origin
    set dx [expr {-($ring_x0 - $ring_width)}]
    set dy [expr {-($ring_y0 - $ring_width)}]
    return [nr::move_geometry [dict create shapes $shapes pins $pins rings $rings \
                                   placement [nr::caparray::placement $params]] $dx $dy]
}

# One cap_cmim line a unit, top plate first. A switched unit has its own
# bottom node and unit NMOS; the units of a joined capacitor share one bottom
# net, whose unit switches are written as one device of as many fingers.
# Then one line a fixed MIM and a dummy strip.
proc nr::caparray::netlist {cell params} {
    set p [nr::caparray::check $params]
    set caps [dict get $p caps]
    set size [nr::spice_value [dict get $p side]]
    lassign [nr::caparray::grid $p] total_rows total_columns cells
    set lines {}
    set fingers [dict create]
    foreach unit $cells {
        lassign $unit kind label row column
        set name "${row}_$column"
        if {$kind eq "dummy"} {
            lappend lines "XD$name VSS VSS cap_cmim w=$size l=$size"
            continue
        }
        set nets [dict get $caps $label]
        set top [dict get $nets top]
        if {[dict exists $nets switch] && [dict exists $nets bottom]} {
            lappend lines "XC$name $top [dict get $nets bottom] cap_cmim w=$size l=$size"
            dict incr fingers $label
        } elseif {[dict exists $nets switch]} {
            lappend lines "XC$name $top B$name cap_cmim w=$size l=$size"
            lappend lines [nr::spice_mos S$name sg13_lv_nmos B$name [dict get $nets switch] VSS VSS \
                               [dict get $p switch_w] [dict get $p switch_l] 1]
        } else {
            lappend lines "XC$name $top [dict get $nets bottom] cap_cmim w=$size l=$size"
        }
    }
    dict for {label count} $fingers {
        set nets [dict get $caps $label]
        lappend lines [nr::spice_mos S$label sg13_lv_nmos [dict get $nets bottom] [dict get $nets switch] VSS VSS \
                           [expr {$count * [dict get $p switch_w]}] [dict get $p switch_l] $count]
    }

    if {[dict get $p fixed] ne ""} {
        set height [nr::spice_value [nr::nm [dict get $p fixed height]]]
        set ring [dict get $p dummies]
        set strips {}
        for {set k 0} {$k < $ring} {incr k} {
            lappend strips [expr {$k - $ring}] [expr {$total_columns - 1 - $k - $ring}]
        }
        foreach run [nr::caparray::fixed_runs $p] {
            lassign $run label column width
            if {$label eq "-"} {
                lappend strips $column
                continue
            }
            lappend lines "XF$column [dict get $caps $label top] VSS cap_cmim w=[nr::spice_value $width] l=$height"
        }
        foreach column [lsort -integer $strips] {
            lappend lines "XFD[expr {$column + $ring}] VSS VSS cap_cmim w=$size l=$height"
        }
    }
    return [nr::spice_subckt $cell [nr::caparray::port_list $params] $lines]
}
