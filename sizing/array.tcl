# The stage capacitor from the drawn array's capacitance table
#
# The table (sizing/array_table.tcl, written by tools/array_table.tcl) holds
# the mean stage capacitance of the drawn array at the codes 0, 2^k - 1, 2^k
# and 63 at each locked corner. From it the model takes C(0) and, for every
# bit k, d(k): what the stage gains when bit k is switched on,
#
#   d(0) = C(1) - C(0),   d(k) = C(2^k) - C(2^k - 1) + d(0) + ... + d(k-1),
#
# so that C(code) = C(0) + the d(k) of the bits that are on. C(2^k - 1) and
# C(63) are then read twice, and the largest difference is the table's
# additivity residual.
#
# To another C0 or unit the model moves only what it can compute:
# - C0 is one unit and two MIMs of the generator's fixed row, so its change
#   is the kit's MIM model at the corner's scale;
# - an on unit adds Cu^2 / (Cu + Cp) and an off unit Cu Cp / (Cu + Cp),
#   with the bottom-plate parasitic Cp a unit fitted at each corner from
#   the table's own step per unit, so d(k) and the off units scale with that;
# - the wiring stays as measured. It grows with the array's pitch, which the
#   next table of the redrawn array shows (doc/sizing_notes.md).

namespace eval nr::array {
    variable corners {tt ss_cold ff_hot}
}

proc nr::array::fail {message} {
    return -code error -errorcode {NINRAMP ARRAY} "sizing array: $message"
}

proc nr::array::read_table {path} {
    if {![file readable $path]} {
        nr::array::fail "cannot read the capacitance table $path"
    }
    if {[catch {source $path} table]} {
        nr::array::fail "$path: $table"
    }
    nr::array::check_table $table $path
    return $table
}

proc nr::array::check_table {table where} {
    variable corners
    foreach key {run unit_side c0_height bits corners} {
        if {![dict exists $table $key]} {
            nr::array::fail "$where has no $key"
        }
    }

    # a garbled bits would never end the code loop
    set bits [dict get $table bits]
    if {![string is integer -strict $bits] || $bits < 3 || $bits > 8} {
        nr::array::fail "$where: bits is '$bits', not from 3 to 8 as the stage map draws them"
    }
    foreach key {unit_side c0_height} {
        set value [dict get $table $key]
        if {![string is double -strict $value] || [catch {expr {$value > 0 && $value < Inf}} positive] || !$positive} {
            nr::array::fail "$where: $key is '$value', not a length in um"
        }
    }
    foreach corner $corners {
        if {![dict exists $table corners $corner]} {
            nr::array::fail "$where has no figures at $corner"
        }
        set row [dict get $table corners $corner]
        foreach code [nr::array::table_codes $bits] {
            if {![dict exists $row $code]} {
                nr::array::fail "$where has no code $code at $corner"
            }
            set value [dict get $row $code]
            if {![string is double -strict $value] || [catch {expr {$value > 0 && $value < Inf}} positive] || !$positive} {
                nr::array::fail "$where: code $code at $corner is '$value', not a capacitance"
            }
        }
    }
}

proc nr::array::table_codes {bits} {
    set codes {0}
    for {set bit 0} {$bit < $bits} {incr bit} {
        foreach code [list [expr {(1 << $bit) - 1}] [expr {1 << $bit}]] {
            if {$code ni $codes} {
                lappend codes $code
            }
        }
    }
    set top [expr {(1 << $bits) - 1}]
    if {$top ni $codes} {
        lappend codes $top
    }
    return [lsort -integer $codes]
}

# Width of the fixed row's MIM over a pair of columns, as the stage map draws it
proc nr::array::mim_width {unit} {
    lassign [nr::caparray::pitch [nr::nm $unit]] pitch_x
    return [expr {($pitch_x + [nr::nm $unit]) / 1000.0}]
}

# C0 of a stage: one unit in the grid and one fixed MIM over each of its pairs (F)
proc nr::array::c0 {unit height scale} {
    return [expr {[nr::sizing::unit_capacitance $unit $scale] \
        + 2 * [nr::sizing::mim_capacitance [nr::array::mim_width $unit] $height $scale]}]
}

# C0 MIM height that gives C0 (F) at the typical MIM, on a 5 nm grid
proc nr::array::c0_height {unit c0} {
    set width [nr::array::mim_width $unit]
    set mim [expr {($c0 - [nr::sizing::unit_capacitance $unit 1.0]) / 2.0}]
    set base [nr::sizing::mim_capacitance $width 0 1.0]
    set per_um [expr {[nr::sizing::mim_capacitance $width 1 1.0] - $base}]
    set height [expr {($mim - $base) / $per_um}]
    return [expr {round($height * 200) / 200.0}]
}

# C(0), d(k) and the residual at one corner of the table, in F
proc nr::array::decompose {table corner} {
    set bits [dict get $table bits]
    set row [dict get $table corners $corner]
    set c0 [expr {[dict get $row 0] * 1e-15}]
    set d {}
    set below 0.0
    for {set bit 0} {$bit < $bits} {incr bit} {
        set step [expr {([dict get $row [expr {1 << $bit}]] - [dict get $row [expr {(1 << $bit) - 1}]]) * 1e-15}]
        set value [expr {$step + $below}]
        lappend d $value
        set below [expr {$below + $value}]
    }
    set residual 0.0
    foreach code [dict keys $row] {
        set predicted [nr::array::code_capacitance $c0 $d $code]
        set residual [expr {max($residual, abs($predicted - [dict get $row $code] * 1e-15))}]
    }
    return [dict create c0 $c0 d $d residual $residual]
}

proc nr::array::code_capacitance {c0 d code} {
    set sum $c0
    set bit 0
    foreach value $d {
        if {$code >> $bit & 1} {
            set sum [expr {$sum + $value}]
        }
        incr bit
    }
    return $sum
}

# Bottom-plate parasitic of a unit at one corner, from the table's step per
# unit over bits 1 and up (bit 0 shares its row with a C0 unit)
proc nr::array::parasitic {table parts scale} {
    set cu [nr::sizing::unit_capacitance [dict get $table unit_side] $scale]
    set sum 0.0
    set units 0
    set bit 0
    foreach value [dict get $parts d] {
        if {$bit > 0} {
            set sum [expr {$sum + $value}]
            incr units [expr {1 << $bit}]
        }
        incr bit
    }
    set per_unit [expr {$sum / $units}]
    if {$per_unit >= $cu} {
        nr::array::fail "the table's step per unit, [format %.2f [expr {$per_unit * 1e15}]] fF, is not below the unit's [format %.2f [expr {$cu * 1e15}]] fF"
    }
    return [expr {$cu * $cu / $per_unit - $cu}]
}

# The array at another unit and C0 height, at one corner: C(0), d(k) (F)
proc nr::array::scaled {table corner scale unit height} {
    set parts [nr::array::decompose $table $corner]
    set cp [nr::array::parasitic $table $parts $scale]
    set cu_table [nr::sizing::unit_capacitance [dict get $table unit_side] $scale]
    set cu [nr::sizing::unit_capacitance $unit $scale]
    set on_ratio [expr {($cu * $cu / ($cu + $cp)) / ($cu_table * $cu_table / ($cu_table + $cp))}]
    set units [expr {(1 << [dict get $table bits]) - 1}]
    set off [expr {$units * ($cu * $cp / ($cu + $cp) - $cu_table * $cp / ($cu_table + $cp))}]
    set c0 [expr {[dict get $parts c0] \
        + [nr::array::c0 $unit $height $scale] - [nr::array::c0 [dict get $table unit_side] [dict get $table c0_height] $scale] \
        + $off}]
    set d [lmap value [dict get $parts d] {expr {$value * $on_ratio}}]
    return [dict create c0 $c0 d $d cp $cp residual [dict get $parts residual]]
}

# Trim figures from the period T(k) = a (Cs(k) + extra) at fixed Icontrol:
# range_up = T(25)/T(0) - 1, range_down = 1 - T(25)/T(63), and the largest
# step T(k+1)/T(k) - 1, all in %
proc nr::array::trim {c0 d extra default} {
    set top [expr {(1 << [llength $d]) - 1}]
    set periods {}
    for {set code 0} {$code <= $top} {incr code} {
        lappend periods [expr {[nr::array::code_capacitance $c0 $d $code] + $extra}]
    }
    set at_default [lindex $periods $default]
    set step_max -Inf
    set step_code -1
    set reversals 0
    for {set code 0} {$code < $top} {incr code} {
        set step [expr {100.0 * ([lindex $periods [expr {$code + 1}]] / [lindex $periods $code] - 1)}]
        if {$step < 0} {
            incr reversals
        }
        if {abs($step) > $step_max} {
            set step_max [expr {abs($step)}]
            set step_code $code
        }
    }
    set carry [expr {(1 << ([llength $d] - 1)) - 1}]
    return [dict create \
        range_up [expr {100.0 * ($at_default / [lindex $periods 0] - 1)}] \
        range_down [expr {100.0 * (1 - $at_default / [lindex $periods $top])}] \
        step_max $step_max step_code $step_code reversals $reversals \
        carry_code $carry carry_step [expr {100.0 * ([lindex $periods [expr {$carry + 1}]] / [lindex $periods $carry] - 1)}]]
}

# The code ratio a of f proportional to 1 / (a + code): the line through the
# stage capacitance (with its extra) at every code, by least squares
proc nr::array::code_ratio {c0 d extra} {
    set top [expr {(1 << [llength $d]) - 1}]
    set n [expr {$top + 1}]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    for {set code 0} {$code <= $top} {incr code} {
        set y [expr {[nr::array::code_capacitance $c0 $d $code] + $extra}]
        set sx [expr {$sx + $code}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $code * $code}]
        set sxy [expr {$sxy + $code * $y}]
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set intercept [expr {($sy - $slope * $sx) / $n}]
    return [expr {$intercept / $slope}]
}
