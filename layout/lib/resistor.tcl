# rppd poly resistor bars

namespace eval nr::resistor {
    # drawn dimensions of an rppd bar on IHP SG13G2 (nm)
    variable w_min 500
    variable l_min 500
    # the end contacts sit exactly 0.2 um from the salicide block, which
    # Magic draws flush with the body's ends (Rppd.c is a minimum and a maximum)
    variable cont_gap 200
    variable head 430
    variable pad_reach 50
    # neighbouring bars close enough that their salicide blocks merge,
    # and far enough for 0.4 um to unrelated poly in Magic's rules
    variable space 480
}

# One straight rppd bar with its body from y0 to y0 + l: poly heads at both
# ends, one row of square contacts in each and a Metal1 pad over them. The
# contact row is painted as one pc strip, which Magic cuts into squares, so
# no contact bar is drawn (CntB.h1).
proc nr::resistor::bar {x0 y0 w l} {
    variable cont_gap
    variable head
    variable pad_reach
    upvar 0 ::nr::rule rule

    set x1 [expr {$x0 + $w}]
    set y1 [expr {$y0 + $l}]
    set shapes [list \
        [nr::rect poly $x0 [expr {$y0 - $head}] $x1 [expr {$y1 + $head}]] \
        [nr::rect pres $x0 $y0 $x1 $y1]]
    foreach {near sign} [list $y0 -1 $y1 1] {
        set c0 [expr {$near + $sign * $cont_gap}]
        set c1 [expr {$c0 + $sign * $rule(cont)}]
        lappend shapes \
            [nr::rect pc [expr {$x0 + $rule(poly_cont)}] $c0 [expr {$x1 - $rule(poly_cont)}] $c1] \
            [nr::rect m1 $x0 [expr {$c0 - $sign * $pad_reach}] $x1 [expr {$c1 + $sign * $pad_reach}]]
    }
    return $shapes
}

# Outer edge of a bar's Metal1 pad, measured from the end of its body
proc nr::resistor::pad_edge {} {
    variable cont_gap
    variable pad_reach
    return [expr {$cont_gap + $::nr::rule(cont) + $pad_reach}]
}

# Inner edge of the pad, on the body side of the contacts
proc nr::resistor::pad_inner {} {
    variable cont_gap
    variable pad_reach
    return [expr {$cont_gap - $pad_reach}]
}

# The kit's rppd takes its plus and minus ends and the body terminal. b = 0
# says that the bar is straight; there is never an m= multiplier.
proc nr::resistor::spice_rppd {name plus minus body w l} {
    return [format "X%s %s %s %s rppd w=%s l=%s b=0" $name $plus $minus $body \
        [nr::spice_value $w] [nr::spice_value $l]]
}
