# rppd divider: a string of equal straight units with taps and tied dummies

namespace eval nr::divider {
    variable required {w l units taps}
    variable w_max 10000
    variable l_max 100000
    variable ring_clear 800
    variable ring_width 500
    variable pin_height 600
}

proc nr::divider::defaults {} {
    return {dummies 1}
}

proc nr::divider::check {params} {
    variable required
    variable w_max
    variable l_max
    upvar 0 ::nr::resistor::w_min w_min ::nr::resistor::l_min l_min
    set p [nr::merge_params divider [nr::divider::defaults] $required $params]
    dict with p {}

    nr::require_integer divider units $units 2 128
    nr::require_integer divider dummies $dummies 0 4

    # bar sizes
    set w_nm [nr::nm $w]
    set l_nm [nr::nm $l]
    if {$w_nm < $w_min} {
        nr::fail "divider: W = $w um is under the kit's rppd minimum of [nr::um $w_min] um"
    }
    if {$w_nm > $w_max} {
        nr::fail "divider: W = $w um is over the [nr::um $w_max] um that the generator draws"
    }
    if {$w_nm % 10 != 0} {
        nr::fail "divider: W = $w um is not on a 10 nm step, so the bar would have no centre on the grid"
    }
    if {$l_nm < $l_min} {
        nr::fail "divider: L = $l um is under the kit's rppd minimum of [nr::um $l_min] um"
    }
    if {$l_nm > $l_max} {
        nr::fail "divider: L = $l um is over the [nr::um $l_max] um that the generator draws"
    }

    # taps, counted in units from LO
    if {[catch {llength $taps} count] || $count == 0} {
        nr::fail "divider: taps must be a list of at least one unit count, not '$taps'"
    }
    set previous 0
    foreach tap $taps {
        # Tcl would read 010 as octal 8, so no leading zero is taken
        if {![regexp {^(0|-?[1-9][0-9]*)$} $tap]} {
            nr::fail "divider: tap '$tap' is not a whole number of units"
        }
        if {$tap < 1 || $tap >= $units} {
            nr::fail "divider: tap $tap is outside the string, which has taps 1 to [expr {$units - 1}] between LO and HI"
        }
        if {$tap <= $previous} {
            nr::fail "divider: taps must rise from LO without repeats, but $tap follows $previous"
        }
        set previous $tap
    }

    dict set p w_nm $w_nm
    dict set p l_nm $l_nm
    return $p
}

# One port a tap between LO and VSS
proc nr::divider::port_list {params} {
    set p [nr::divider::check $params]
    return [concat HI LO [lmap tap [dict get $p taps] {string cat T $tap}] VSS]
}

# Net between unit k and unit k + 1, counted from LO
proc nr::divider::node {p k} {
    if {$k == 0} {
        return LO
    }
    if {$k == [dict get $p units]} {
        return HI
    }
    if {$k in [dict get $p taps]} {
        return T$k
    }
    return N$k
}

proc nr::divider::netlist {cell params} {
    set p [nr::divider::check $params]
    set ports [nr::divider::port_list $params]
    dict with p {}
    set lines {}
    for {set k 1} {$k <= $units} {incr k} {
        lappend lines [nr::resistor::spice_rppd R$k [nr::divider::node $p $k] \
            [nr::divider::node $p [expr {$k - 1}]] VSS $w_nm $l_nm]
    }
    for {set d 1} {$d <= 2 * $dummies} {incr d} {
        lappend lines [nr::resistor::spice_rppd D$d VSS VSS VSS $w_nm $l_nm]
    }
    return [nr::spice_subckt $cell $ports $lines]
}

# Bars stand side by side with their bodies from y = 0 to L, dummies first
# and last. Unit k runs upwards when k is odd and downwards when it is even,
# so the string snakes along the row and every joint is a Metal1 strap
# between two heads at the top or the bottom.
proc nr::divider::build {params} {
    variable ring_clear
    variable ring_width
    variable pin_height
    set p [nr::divider::check $params]
    set ports [nr::divider::port_list $params]
    dict with p {}

    set pitch [expr {$w_nm + $::nr::resistor::space}]
    set bars [expr {$units + 2 * $dummies}]
    set edge [nr::resistor::pad_edge]
    set inner [nr::resistor::pad_inner]

    # bars
    set shapes {}
    for {set i 0} {$i < $bars} {incr i} {
        lappend shapes {*}[nr::resistor::bar [expr {$i * $pitch}] 0 $w_nm $l_nm]
    }

    # straps
    for {set k 1} {$k < $units} {incr k} {
        set x0 [expr {($dummies + $k - 1) * $pitch}]
        set x1 [expr {$x0 + $pitch + $w_nm}]
        if {$k % 2} {
            lappend shapes [nr::rect m1 $x0 [expr {$l_nm + $inner}] $x1 [expr {$l_nm + $edge}]]
        } else {
            lappend shapes [nr::rect m1 $x0 [expr {-$inner}] $x1 [expr {-$edge}]]
        }
    }

    # pins beyond the heads: LO and each tap at the low end of the unit
    # above it, HI at the high end of the last unit
    set pins {}
    set half [expr {$::nr::rule(via) / 2 + 30}]
    foreach name [lrange $ports 0 end-1] {
        switch -- $name {
            LO {set unit 1; set low 1}
            HI {set unit $units; set low 0}
            default {set unit [expr {[string range $name 1 end] + 1}]; set low 1}
        }
        set top [expr {($unit % 2 == 0) == $low}]
        set x0 [expr {($dummies + $unit - 1) * $pitch}]
        set x1 [expr {$x0 + $w_nm}]
        set x [expr {$x0 + $w_nm / 2}]
        if {$top} {
            set y [expr {$l_nm + $edge + $half}]
            set pin [list $name m2 $x0 [expr {$y - $half}] $x1 [expr {$y - $half + $pin_height}]]
        } else {
            set y [expr {-$edge - $half}]
            set pin [list $name m2 $x0 [expr {$y + $half - $pin_height}] $x1 [expr {$y + $half}]]
        }
        lappend shapes {*}[nr::via m1 $x $y] [list m2 {*}[lrange $pin 2 end]]
        lappend pins $pin
    }

    # p+ substrate ring on VSS
    lassign [nr::bbox $shapes] cx0 cy0 cx1 cy1
    set rx0 [expr {$cx0 - $ring_clear}]
    set ry0 [expr {$cy0 - $ring_clear}]
    set rx1 [expr {$cx1 + $ring_clear}]
    set ry1 [expr {$cy1 + $ring_clear}]
    lappend shapes {*}[nr::tap_ring ptap $rx0 $ry0 $rx1 $ry1 $ring_width]
    set rings [list [list ptap VSS $rx0 $ry0 $rx1 $ry1 $ring_width]]
    lappend pins [list VSS m1 [expr {$rx0 - $ring_width}] $ry0 $rx0 $ry1]

    # dummy heads run out to the ring
    set middle [expr {$ring_width / 2}]
    for {set i 0} {$i < $bars} {incr i} {
        if {$i >= $dummies && $i < $dummies + $units} continue
        set x0 [expr {$i * $pitch}]
        set x1 [expr {$x0 + $w_nm}]
        lappend shapes \
            [nr::rect m1 $x0 [expr {$l_nm + $inner}] $x1 [expr {$ry1 + $middle}]] \
            [nr::rect m1 $x0 [expr {-$inner}] $x1 [expr {$ry0 - $middle}]]
    }

    # the cell's lower left corner goes to the origin
    set dx [expr {$ring_width - $rx0}]
    set dy [expr {$ring_width - $ry0}]
    return [nr::move_geometry [dict create shapes $shapes pins $pins rings $rings] $dx $dy]
}
