# EKV device model and its fit to ngspice points

# Voltages are magnitudes referred to the bulk, so for a PMOS with its bulk
# on VDD vgb = VDD - V(gate). is is the specific current of one square.
namespace eval nr::ekv {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
}

proc nr::ekv::thermal_voltage {temp} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * ($temp + 273.15) / $charge}]
}

# 2 ln(e^sqrt(IC) - 1), the inverse of the saturation current in units of Ut
proc nr::ekv::inverse {ic} {
    if {$ic <= 0} {
        error "ekv: inversion coefficient $ic is not positive"
    }
    set root [expr {sqrt($ic)}]
    if {$root > 30} {
        return [expr {2 * $root}]
    }
    return [expr {2 * log(exp($root) - 1)}]
}

proc nr::ekv::ic {params id ratio} {
    return [expr {$id / ([dict get $params is] * $ratio)}]
}

# Source-bulk voltage of a saturated device that carries id with vgb on its gate
proc nr::ekv::vsb {params vgb id ratio temp} {
    set ut [nr::ekv::thermal_voltage $temp]
    set pinch [expr {($vgb - [dict get $params vt0]) / [dict get $params n]}]
    return [expr {$pinch - $ut * [nr::ekv::inverse [nr::ekv::ic $params $id $ratio]]}]
}

# Gate-bulk voltage that makes a saturated device carry id with vsb on its source
proc nr::ekv::vgb {params vsb id ratio temp} {
    set ut [nr::ekv::thermal_voltage $temp]
    set pinch [expr {$vsb + $ut * [nr::ekv::inverse [nr::ekv::ic $params $id $ratio]]}]
    return [expr {[dict get $params vt0] + [dict get $params n] * $pinch}]
}

# Gate transconductance in saturation
proc nr::ekv::gm {params id ratio temp} {
    set ut [nr::ekv::thermal_voltage $temp]
    set root [expr {sqrt([nr::ekv::ic $params $id $ratio])}]
    return [expr {$id / ([dict get $params n] * $ut) * (1 - exp(-$root)) / $root}]
}

# Drain-source voltage at the edge of saturation
proc nr::ekv::vdsat {params id ratio temp} {
    set ut [nr::ekv::thermal_voltage $temp]
    set ic [nr::ekv::ic $params $id $ratio]
    return [expr {$ut * (2 * sqrt($ic + 0.25) + 3)}]
}

# Channel noise factor, from 1/2 in weak to 2/3 in strong inversion
proc nr::ekv::gamma {params id ratio} {
    set ic [nr::ekv::ic $params $id $ratio]
    return [expr {0.5 + $ic / (6 * (1 + $ic))}]
}

# Fits vt0, n and is to saturated points {vgb vsb id}, each with its own
# W/L, at one temperature. For a given is the model is linear in 1/n and
# vt0/n, so we solve those by least squares and search is on a log scale.
proc nr::ekv::fit {points temp} {
    if {[llength $points] < 3} {
        error "ekv: fit needs at least three points, got [llength $points]"
    }
    set spread {}
    foreach point $points {
        if {[llength $point] != 4} {
            error "ekv: point '$point' is not {vgb vsb id ratio}"
        }
        foreach value $point {
            if {![string is double -strict $value]} {
                error "ekv: point '$point' is not numeric"
            }
        }
        lassign $point vgb vsb id ratio
        if {$id <= 0 || $ratio <= 0} {
            error "ekv: point '$point' has no positive current or W/L"
        }
        lappend spread $vgb
    }
    if {[tcl::mathfunc::max {*}$spread] - [tcl::mathfunc::min {*}$spread] < 0.05} {
        error "ekv: the gate voltages span less than 50 mV, so n cannot be fitted"
    }

    # coarse scan, then golden section around the best point
    set best {}
    for {set step 0} {$step <= 80} {incr step} {
        set exponent [expr {-11.0 + $step * 0.1}]
        set trial [nr::ekv::solve $points $temp $exponent]
        if {$best eq "" || [dict get $trial rms] < [dict get $best rms]} {
            set best $trial
            set best_exponent $exponent
        }
    }
    set low [expr {$best_exponent - 0.1}]
    set high [expr {$best_exponent + 0.1}]
    set ratio [expr {(sqrt(5) - 1) / 2}]
    for {set step 0} {$step < 40} {incr step} {
        set left [expr {$high - $ratio * ($high - $low)}]
        set right [expr {$low + $ratio * ($high - $low)}]
        if {[dict get [nr::ekv::solve $points $temp $left] rms] < [dict get [nr::ekv::solve $points $temp $right] rms]} {
            set high $right
        } else {
            set low $left
        }
    }
    set result [nr::ekv::solve $points $temp [expr {($low + $high) / 2}]]

    set n [dict get $result n]
    if {$n < 1.0 || $n > 2.5} {
        error "ekv: fitted slope factor n = [format %.3f $n] lies outside 1 to 2.5"
    }
    return $result
}

proc nr::ekv::solve {points temp exponent} {
    set ut [nr::ekv::thermal_voltage $temp]
    set is [expr {pow(10, $exponent)}]

    # y = a vgb - b with a = 1/n and b = vt0/n
    set count 0
    set sum_x 0.0
    set sum_y 0.0
    set sum_xx 0.0
    set sum_xy 0.0
    set rows {}
    foreach point $points {
        lassign $point vgb vsb id ratio
        set y [expr {$vsb + $ut * [nr::ekv::inverse [expr {$id / ($is * $ratio)}]]}]
        lappend rows [list $vgb $y]
        incr count
        set sum_x [expr {$sum_x + $vgb}]
        set sum_y [expr {$sum_y + $y}]
        set sum_xx [expr {$sum_xx + $vgb * $vgb}]
        set sum_xy [expr {$sum_xy + $vgb * $y}]
    }
    set slope [expr {($count * $sum_xy - $sum_x * $sum_y) / ($count * $sum_xx - $sum_x * $sum_x)}]
    set offset [expr {($slope * $sum_x - $sum_y) / $count}]
    if {$slope <= 0} {
        return [dict create rms Inf worst Inf n Inf vt0 0 is $is]
    }

    # residuals in source voltage
    set sum_squares 0.0
    set worst 0.0
    foreach row $rows {
        lassign $row x y
        set residual [expr {abs($slope * $x - $offset - $y)}]
        set sum_squares [expr {$sum_squares + $residual * $residual}]
        set worst [expr {max($worst, $residual)}]
    }
    return [dict create \
        n [expr {1.0 / $slope}] vt0 [expr {$offset / $slope}] is $is \
        rms [expr {sqrt($sum_squares / $count)}] worst $worst]
}
