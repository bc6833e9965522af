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
    return {dummies 1 switch {w 0.3 l 0.13}}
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
        if {[dict exists $nets bottom] == [dict exists $nets switch]} {
            nr::fail "caparray: capacitor $label needs either a bottom net or a switch gate"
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
        } elseif {[dict get $nets bottom] ne "VSS"} {
            incr lead_out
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
    set lanes_max [nr::caparray::lanes_fit $side]
    for {set column 0} {$column < $columns} {incr column} {
        set labels [lmap line $map {lindex $line $column}]
        set lanes [nr::caparray::column_lanes $caps [lsearch -all -inline -not -exact $labels -]]
        if {[llength $lanes] > $lanes_max} {
            nr::fail "caparray: column $column needs [llength $lanes] lanes ([join $lanes {, }]) but a [nr::um $side] um unit fits $lanes_max"
        }
    }

    dict set p side $side
    dict set p switch_w $switch_w
    dict set p switch_l $switch_l
    return $p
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

# Lower left corner of a unit's MIM
proc nr::caparray::origin {p total_rows row column} {
    lassign [nr::caparray::pitch [dict get $p side]] pitch_x pitch_y
    return [list [expr {$column * $pitch_x}] [expr {($total_rows - 1 - $row) * $pitch_y}]]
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
        dict set column_lanes $column [nr::caparray::column_lanes $caps [lsort -unique $labels]]
    }

    set shapes {}
    set lane_ends [dict create]
    set strap_ends [dict create]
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

    # top plates: a TopMetal2 strap a column up to its net's TopMetal1 bus
    set tops {}
    dict for {label nets} $caps {
        if {[dict get $nets top] ni $tops} {
            lappend tops [dict get $nets top]
        }
    }
    set first_bus [expr {$grid_y1 + $tm1_bus_space + $tm1_bus_width / 2}]
    set bus_step [expr {$tm1_bus_width + $tm1_bus_space}]
    set top_spans [dict create]
    dict for {column ys} $strap_ends {
        set map_column [expr {$column - $ring}]
        set net [dict get $caps [lindex [dict get $p map] 0 $map_column] top]
        set y_bus [expr {$first_bus + [lsearch $tops $net] * $bus_step}]
        lassign [nr::caparray::origin $p $total_rows 0 $column] x0
        set cx [expr {$x0 + $half}]
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - $top_via / 2}]
        lappend shapes [nr::rect m7 [expr {$cx - $tm2_strap / 2}] $y0 [expr {$cx + $tm2_strap / 2}] [expr {$y_bus + $tm1_bus_width / 2}]]
        set hv [expr {$top_via / 2}]
        lappend shapes [nr::rect via6 [expr {$cx - $hv}] [expr {$y_bus - $hv}] [expr {$cx + $hv}] [expr {$y_bus + $hv}]]
        dict lappend top_spans $net $cx
    }
    set top_y [expr {$first_bus + ([llength $tops] - 1) * $bus_step + $tm1_bus_width / 2}]
    foreach net $tops {
        set y_bus [expr {$first_bus + [lsearch $tops $net] * $bus_step}]
        set xs [dict get $top_spans $net]
        set x0 [expr {$grid_x0 - $ring_clear / 2}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + $tm2_strap / 2}]
        set y0 [expr {$y_bus - $tm1_bus_width / 2}]
        set y1 [expr {$y_bus + $tm1_bus_width / 2}]
        lappend shapes [nr::rect m6 $x0 $y0 $x1 $y1]
        lappend pins [list $net m6 $x0 $y0 [expr {$x0 + $tm1_bus_width}] $y1]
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
    # active strap has a strap beside it on both sides
    set hv [expr {$top_via / 2}]
    foreach column $dummy_columns {
        lassign [nr::caparray::origin $p $total_rows [expr {$total_rows - 1}] $column] x0 y0
        lassign [nr::caparray::origin $p $total_rows 0 $column] x1 y1
        set cx [expr {$x0 + $half}]
        lappend shapes [nr::rect m7 [expr {$cx - $tm2_strap / 2}] [expr {$y0 + $half - $hv}] \
                            [expr {$cx + $tm2_strap / 2}] [expr {$y1 + $half + $hv}]]
        foreach y [list [expr {$y0 + $half}] [expr {$y1 + $half}]] {
            lappend shapes [nr::rect via6 [expr {$cx - $hv}] [expr {$y - $hv}] [expr {$cx + $hv}] [expr {$y + $hv}]]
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
    set ring_y1 [expr {$top_y + $ring_clear}]
    lappend shapes {*}[nr::tap_ring ptap $ring_x0 $ring_y0 $ring_x1 $ring_y1 $ring_width]
    set rings [list [list ptap VSS $ring_x0 $ring_y0 $ring_x1 $ring_y1 $ring_width]]
    for {set row 0} {$row < $total_rows} {incr row} {
        lassign [nr::caparray::origin $p $total_rows $row 0] x0 y0
        set rail_y [expr {$y0 + $drop_y + $rail_offset}]
        lappend shapes [nr::rect m1 $ring_x0 [expr {$rail_y - 130}] $ring_x1 [expr {$rail_y + 130}]]
    }
    lappend pins [list VSS m1 [expr {$ring_x0 - $ring_width}] $ring_y0 $ring_x0 $ring_y1]

    # lower left corner to the origin
    set dx [expr {-($ring_x0 - $ring_width)}]
    set dy [expr {-($ring_y0 - $ring_width)}]
    return [nr::move_geometry [dict create shapes $shapes pins $pins rings $rings \
                                   placement [nr::caparray::placement $params]] $dx $dy]
}

# One cap_cmim line a unit, top plate first; a switched unit has its own
# bottom node and unit NMOS
proc nr::caparray::netlist {cell params} {
    set p [nr::caparray::check $params]
    set caps [dict get $p caps]
    set size [nr::spice_value [dict get $p side]]
    lassign [nr::caparray::grid $p] total_rows total_columns cells
    set lines {}
    foreach unit $cells {
        lassign $unit kind label row column
        set name "${row}_$column"
        if {$kind eq "dummy"} {
            lappend lines "XD$name VSS VSS cap_cmim w=$size l=$size"
            continue
        }
        set nets [dict get $caps $label]
        set top [dict get $nets top]
        if {[dict exists $nets switch]} {
            lappend lines "XC$name $top B$name cap_cmim w=$size l=$size"
            lappend lines [nr::spice_mos S$name sg13_lv_nmos B$name [dict get $nets switch] VSS VSS \
                               [dict get $p switch_w] [dict get $p switch_l] 1]
        } else {
            lappend lines "XC$name $top [dict get $nets bottom] cap_cmim w=$size l=$size"
        }
    }
    return [nr::spice_subckt $cell [nr::caparray::port_list $params] $lines]
}
