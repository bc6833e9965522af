# Guard rings: p+ taps on the substrate to VSS, or n+ taps in an n-well band to VDD
#
# Each contact is drawn as its own 0.16 um square, because Magic cuts a longer
# strip into squares at a pitch of its own, and a square gives exactly one cut.

namespace eval nr::guard {
    variable required {kind width height}

    # kit rules (nm): Cnt.a with Cnt.c on both sides, Cnt.a with Cnt.b
    variable ring_min 300
    variable pitch_min 340
    # LU.d keeps tap diffusion within 6 um of a contact, and a corner gap
    # is under two pitches
    variable pitch_max 6000
    variable ring_max 5000
    variable box_max 1000000
    # NW.e around the n+ band
    variable well_enclosure 240
}

proc nr::guard::defaults {} {
    return {ring 0.5 pitch 0.5}
}

# Least box side of each kind with the rule that sets it. Magic grows the
# p+ implant 0.03 um beyond the ring and fills a hole of it only when the
# hole is under 0.37 um wide, so a square of 0.5 um is the least hole that
# meets its enclosed area.
proc nr::guard::box_min {kind} {
    return [dict get {
        substrate {560 "which keeps the p+ implant's hole at its least enclosed area of 0.25 um2 (pSD.l)"}
        nwell {1100 "which keeps the n-well's hole at 0.62 um (NW.b) inside 0.24 um of well on each side (NW.e)"}
    } $kind]
}

proc nr::guard::check {params} {
    variable required
    variable ring_min
    variable ring_max
    variable pitch_min
    variable pitch_max
    variable box_max
    set p [nr::merge_params guard [nr::guard::defaults] $required $params]
    dict with p {}

    if {$kind ni {substrate nwell}} {
        nr::fail "guard: kind must be substrate or nwell, not '$kind'"
    }

    # box
    lassign [nr::guard::box_min $kind] least reason
    foreach key {width height} {
        set value [dict get $p $key]
        set size [nr::nm $value]
        if {$size < $least} {
            nr::fail "guard: box $key $value um is under the $kind ring's minimum of [nr::um $least] um, $reason"
        }
        if {$size > $box_max} {
            nr::fail "guard: box $key $value um is over the [nr::um $box_max] um that the generator draws"
        }
        dict set p ${key}_nm $size
    }

    # ring
    set ring_nm [nr::nm $ring]
    if {$ring_nm < $ring_min} {
        nr::fail "guard: ring width $ring um is under the kit's minimum of [nr::um $ring_min] um for a contacted tap (Cnt.a 0.16 um with Cnt.c 0.07 um on each side)"
    }
    if {$ring_nm > $ring_max} {
        nr::fail "guard: ring width $ring um is over the [nr::um $ring_max] um that the generator draws"
    }
    if {$ring_nm % 10 != 0} {
        nr::fail "guard: ring width $ring um is not on a 10 nm step, so the contact row would have no centre on the grid"
    }

    # contact pitch
    set pitch_nm [nr::nm $pitch]
    if {$pitch_nm < $pitch_min} {
        nr::fail "guard: contact pitch $pitch um is under [nr::um $pitch_min] um, the contact size and space (Cnt.a 0.16 um, Cnt.b 0.18 um)"
    }
    if {$pitch_nm > $pitch_max} {
        nr::fail "guard: contact pitch $pitch um is over [nr::um $pitch_max] um, which would leave tap diffusion more than 6 um from a contact (LU.d)"
    }
    set side [expr {min([dict get $p width_nm], [dict get $p height_nm]) + $ring_nm}]
    if {$pitch_nm > $side} {
        nr::fail "guard: contact pitch $pitch um is longer than the ring's shorter side of [nr::um $side] um (box and ring width), so its corner contacts would stand closer than the pitch"
    }

    dict set p ring_nm $ring_nm
    dict set p pitch_nm $pitch_nm
    return $p
}

proc nr::guard::port_list {params} {
    set p [nr::guard::check $params]
    return [dict get {substrate VSS nwell VDD} [dict get $p kind]]
}

proc nr::guard::netlist {cell params} {
    return [nr::spice_subckt $cell [nr::guard::port_list $params] {}]
}

# Offsets of the contacts between two corner contacts a span apart, at the
# pitch and centred, so that each end gap is one to one and a half pitches
# long, or the whole span when it is under two pitches
proc nr::guard::row {span pitch} {
    set count [expr {$span / $pitch - 1}]
    if {$count < 1} {
        return {}
    }
    set first [expr {($span - ($count - 1) * $pitch) / 10 * 5}]
    set offsets {}
    for {set i 0} {$i < $count} {incr i} {
        lappend offsets [expr {$first + $i * $pitch}]
    }
    return $offsets
}

proc nr::guard::square {layer x y} {
    set half [expr {$::nr::rule(cont) / 2}]
    return [nr::rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

# The cell is drawn in place, with its lower left corner at the origin
proc nr::guard::build {params} {
    variable well_enclosure
    set p [nr::guard::check $params]
    set ring [dict get $p ring_nm]
    set pitch [dict get $p pitch_nm]
    lassign [dict get {
        substrate {ptap psc VSS}
        nwell {ntap nsc VDD}
    } [dict get $p kind]] tap contact supply
    set margin [expr {$tap eq "ntap" ? $well_enclosure : 0}]

    set x0 [expr {$margin + $ring}]
    set y0 $x0
    set x1 [expr {$x0 + [dict get $p width_nm]}]
    set y1 [expr {$y0 + [dict get $p height_nm]}]

    # diffusion and Metal1 from the library's ring, without its contact strips
    set shapes [lsearch -all -inline -not -index 0 [nr::tap_ring $tap $x0 $y0 $x1 $y1 $ring] $contact]

    # n-well band around the n+ ring
    if {$tap eq "ntap"} {
        set outer_x0 [expr {$x0 - $ring - $margin}]
        set outer_y0 [expr {$y0 - $ring - $margin}]
        set outer_x1 [expr {$x1 + $ring + $margin}]
        set outer_y1 [expr {$y1 + $ring + $margin}]
        lappend shapes \
            [nr::rect nwell $outer_x0 $outer_y0 [expr {$x0 + $margin}] $outer_y1] \
            [nr::rect nwell [expr {$x1 - $margin}] $outer_y0 $outer_x1 $outer_y1] \
            [nr::rect nwell $outer_x0 $outer_y0 $outer_x1 [expr {$y0 + $margin}]] \
            [nr::rect nwell $outer_x0 [expr {$y1 - $margin}] $outer_x1 $outer_y1]
    }

    # contacts: one at each corner, then a row along each side
    set centre_x0 [expr {$x0 - $ring / 2}]
    set centre_y0 [expr {$y0 - $ring / 2}]
    set centre_x1 [expr {$x1 + $ring / 2}]
    set centre_y1 [expr {$y1 + $ring / 2}]
    foreach x [list $centre_x0 $centre_x1] {
        foreach y [list $centre_y0 $centre_y1] {
            lappend shapes [nr::guard::square $contact $x $y]
        }
    }
    foreach offset [nr::guard::row [expr {$centre_x1 - $centre_x0}] $pitch] {
        set x [expr {$centre_x0 + $offset}]
        lappend shapes [nr::guard::square $contact $x $centre_y0] [nr::guard::square $contact $x $centre_y1]
    }
    foreach offset [nr::guard::row [expr {$centre_y1 - $centre_y0}] $pitch] {
        set y [expr {$centre_y0 + $offset}]
        lappend shapes [nr::guard::square $contact $centre_x0 $y] [nr::guard::square $contact $centre_x1 $y]
    }

    set pins [list [list $supply m1 [expr {$x0 - $ring}] $y0 $x0 $y1]]
    set rings [list [list $tap $supply $x0 $y0 $x1 $y1 $ring]]
    return [dict create shapes $shapes pins $pins rings $rings]
}
