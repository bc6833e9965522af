# The sizing's model of the stage array from its capacitance table

set array_model_cases [file join $::nr_root tests cases]

proc array_model_table {} {
    return [nr::array::read_table [file join $::array_model_cases array_additive.tcl]]
}

# Figures in F against hand figures in fF
proc array_model_close {expected found what {tolerance 1e-6}} {
    if {[llength $expected] != [llength $found]} {
        error "$what is {$found}, expected {$expected} fF"
    }
    foreach want $expected have $found {
        if {abs($have * 1e15 - $want) > $tolerance} {
            error "$what is {[lmap value $found {expr {$value * 1e15}}]} fF, expected {$expected} fF"
        }
    }
}

# The table with one figure replaced at one corner
proc array_model_edited {table corner code value} {
    dict set table corners $corner $code $value
    return $table
}

test array_model_reads_its_table {
    set table [array_model_table]
    expect_equal 6 [dict get $table bits] "bits"
    expect_error "*sizing array: cannot read the capacitance table *array_nokit.tcl*" {
        nr::array::read_table [file join $array_model_cases array_nokit.tcl]
    }
    expect_error "*sizing array: *array_garbled.tcl: missing close-brace*" {
        nr::array::read_table [file join $array_model_cases array_garbled.tcl]
    }
}

test array_model_table_codes {
    expect_equal {0 1 2 3 4 7 8 15 16 31 32 63} [nr::array::table_codes 6] "codes of six bits"
    expect_equal {0 1 2 3 4 7} [nr::array::table_codes 3] "codes of three bits"
}

test array_model_refuses_a_table_without_a_key {
    set table [array_model_table]
    foreach key {run unit_side c0_height bits corners} {
        expect_error "*here has no $key*" [list nr::array::check_table [dict remove $table $key] here]
    }
}

# Bits from 3 to 8, as the stage map draws them, and lengths above zero
test array_model_refuses_garbled_sizes {
    set table [array_model_table]
    foreach value {x 2.5 2 9} {
        expect_error "*here: bits is '$value', not from 3 to 8*" [list nr::array::check_table [dict replace $table bits $value] here]
    }
    set small [dict replace $table bits 3]
    foreach corner {tt ss_cold ff_hot} {
        dict set small corners $corner [dict filter [dict get $table corners $corner] key 0 1 2 3 4 7]
    }
    nr::array::check_table $small here
    set large [dict replace $table bits 8]
    foreach corner {tt ss_cold ff_hot} {
        dict set large corners $corner [dict merge [dict get $table corners $corner] {64 800 127 900 128 950 255 1000}]
    }
    nr::array::check_table $large here
    foreach key {unit_side c0_height} {
        foreach value {x 0 -2.75 inf} {
            expect_error "*here: $key is '$value', not a length in um*" [list nr::array::check_table [dict replace $table $key $value] here]
        }
    }
}

test array_model_refuses_a_table_without_a_corner {
    set table [array_model_table]
    foreach corner {tt ss_cold ff_hot} {
        set corners [dict remove [dict get $table corners] $corner]
        expect_error "*here has no figures at $corner*" [list nr::array::check_table [dict replace $table corners $corners] here]
    }
}

test array_model_refuses_a_table_without_a_code {
    set table [array_model_table]
    foreach {corner code} {tt 0 ss_cold 31 ff_hot 63} {
        set row [dict remove [dict get $table corners $corner] $code]
        dict set table corners $corner $row
        expect_error "*here has no code $code at $corner*" [list nr::array::check_table $table here]
        set table [array_model_table]
    }
}

# A figure must be a finite capacitance above zero: 0.01 fF is taken
test array_model_refuses_a_figure_that_is_no_capacitance {
    set table [array_model_table]
    nr::array::check_table [array_model_edited $table ss_cold 15 0.01] here
    foreach value {0 -0.01 -282 x {} nan inf} {
        expect_error "*here: code 15 at ss_cold is '$value', not a capacitance*" \
            [list nr::array::check_table [array_model_edited $table ss_cold 15 $value] here]
    }
}

# d(0) = 111 - 100 = 11, d(1) = 121 - 111 + 11 = 21, d(2) = 142 - 132 + 32
# = 42, d(3) = 183 - 174 + 74 = 83, d(4) = 265 - 257 + 157 = 165 and d(5) =
# 430 - 422 + 322 = 330 fF, which give every figure again
test array_model_decompose_by_hand {
    set table [array_model_table]
    set parts [nr::array::decompose $table tt]
    array_model_close 100 [dict get $parts c0] "C(0)"
    array_model_close {11 21 42 83 165 330} [dict get $parts d] "d(k)"
    array_model_close 0 [dict get $parts residual] "residual"
    set parts [nr::array::decompose $table ff_hot]
    array_model_close 90 [dict get $parts c0] "C(0) at ff_hot"
    array_model_close {10 19 38 75 149 297} [dict get $parts d] "d(k) at ff_hot"
}

# C(63) alone off the sum reads its difference: 752.5 against 752 fF
test array_model_residual_of_the_top_code {
    set parts [nr::array::decompose [array_model_edited [array_model_table] tt 63 752.5] tt]
    array_model_close {11 21 42 83 165 330} [dict get $parts d] "d(k)"
    array_model_close 0.5 [dict get $parts residual] "residual"
}

# C(3) read 0.1 fF low carries into every higher bit, because each d(k)
# takes C(2^k - 1) as measured: d(2) = 42.1, d(3) = 83.1, d(4) = 165.2 and
# d(5) = 330.4 fF. The model is then 0.1 fF above C(3), C(4), C(7) and C(8),
# 0.2 fF above C(15) and C(16), 0.4 fF above C(31) and C(32), and 0.8 fF
# above the sum at C(63). With C(63) 0.3 fF high the largest is 0.5 fF at
# code 63, and with C(63) 0.7 fF high it is 0.4 fF at codes 31 and 32. Each
# is also taken with the row's codes in reverse order.
test array_model_residual_in_both_orders {
    set table [array_model_edited [array_model_table] tt 3 131.9]
    foreach {top expected} {752.3 0.5 752.7 0.4} {
        set edited [array_model_edited $table tt 63 $top]
        set parts [nr::array::decompose $edited tt]
        array_model_close {11 21 42.1 83.1 165.2 330.4} [dict get $parts d] "d(k) with C(63) = $top fF"
        array_model_close $expected [dict get $parts residual] "residual with C(63) = $top fF"

        set row [dict get $edited corners tt]
        set reversed {}
        foreach code [lreverse [dict keys $row]] {
            dict set reversed $code [dict get $row $code]
        }
        dict set edited corners tt $reversed
        array_model_close $expected [dict get [nr::array::decompose $edited tt] residual] \
            "residual with C(63) = $top fF, codes reversed"
    }
}

# Code 25 is bits 0, 3 and 4: 100 + 11 + 83 + 165 = 359 fF, and code 38 bits
# 1, 2 and 5: 100 + 21 + 42 + 330 = 493 fF
test array_model_code_capacitance_by_hand {
    set d {11e-15 21e-15 42e-15 83e-15 165e-15 330e-15}
    array_model_close 359 [nr::array::code_capacitance 100e-15 $d 25] "C(25)"
    array_model_close 493 [nr::array::code_capacitance 100e-15 $d 38] "C(38)"
    array_model_close 100 [nr::array::code_capacitance 100e-15 $d 0] "C(0)"
    array_model_close 752 [nr::array::code_capacitance 100e-15 $d 63] "C(63)"
}

# The kit's cmim_core figures that sizing/array.tcl takes through
# nr::sizing::mim_capacitance: 1.5 fF/um2 times the MIM corner's scale, and
# 0.04 fF/um of perimeter. C0 is one 2.75 um unit, 1.5 x 7.5625 + 0.16 x
# 2.75 = 11.784 fF, and two MIMs over a pair of columns, 2 x 2.75 + 1.65 =
# 7.15 um wide, of 1.5 x 7.15 x 37 + 0.08 x 44.15 = 400.357 fF each: 812.498
# fF. At the wcs scale of 1.1 the area terms grow by a tenth: 12.918 + 2 x
# 440.040 = 892.997 fF.
test array_model_c0_by_hand {
    expect_equal 7.15 [nr::array::mim_width 2.75] "MIM width"
    array_model_close 812.49775 [nr::array::c0 2.75 37.0 1.0] "C0 at 2.75 um and 37 um"
    array_model_close 892.997125 [nr::array::c0 2.75 37.0 1.1] "C0 at the wcs MIM"
}

# The inverse at one point each way, and the 5 nm grid: C0 grows by 2 x
# (1.5 x 7.15 + 0.08) = 21.61 fF/um, so 812.5496 fF (37.0024 um) is drawn at
# 37.000 um and 812.5539 fF (37.0026 um) at 37.005 um. At 2.58 um, C0 of
# 10.397 + 2 x 457.47 = 925.337 fF asks for (457.47 - 0.08 x 6.81) / (1.5 x
# 6.81 + 0.08) = 44.383 um, drawn at 44.385 um.
test array_model_c0_height_by_hand {
    expect_equal 37.0 [nr::array::c0_height 2.75 [nr::array::c0 2.75 37.0 1.0]] "height of C0 at 37 um"
    array_model_close 925.37415 [nr::array::c0 2.58 44.385 1.0] "C0 at 2.58 um and 44.385 um"
    expect_equal 44.385 [nr::array::c0_height 2.58 [nr::array::c0 2.58 44.385 1.0]] "height of C0 at 44.385 um"
    expect_equal 44.385 [nr::array::c0_height 2.58 925.3374e-15] "height of 925.337 fF"
    expect_equal 37.0 [nr::array::c0_height 2.75 812.549614e-15] "height just under half a grid step up"
    expect_equal 37.005 [nr::array::c0_height 2.75 812.553936e-15] "height just over half a grid step up"
}

# With the table's own unit and C0 height the model gives the table's own
# figures back at every code, at any MIM scale
test array_model_scaled_to_its_own_array {
    set table [array_model_table]
    foreach {corner scale} {tt 1.0 ss_cold 1.1 ff_hot 0.9} {
        set parts [nr::array::scaled $table $corner $scale 2.75 37.0]
        set decomposed [nr::array::decompose $table $corner]
        array_model_close [expr {[dict get $decomposed c0] * 1e15}] [dict get $parts c0] "C(0) at $corner"
        array_model_close [lmap value [dict get $decomposed d] {expr {$value * 1e15}}] [dict get $parts d] "d(k) at $corner"
        dict for {code figure} [dict get $table corners $corner] {
            array_model_close $figure [nr::array::code_capacitance [dict get $parts c0] [dict get $parts d] $code] \
                "C($code) at $corner"
        }
    }
}

# The step per unit over bits 1 to 5 is p = (21 + 42 + 83 + 165 + 330) / 62
# = 10.3387 fF against Cu = 11.78375 fF, so Cp = Cu^2 / p - Cu = 1.6470 fF.
# A 37 um C0 MIM made 40 um high adds 2 x 3 x 10.805 = 64.83 fF to C(0).
# To 2.58 um units (Cu' = 10.3974 fF, MIMs 6.81 um wide): d(k) scale by
# (Cu'^2 / (Cu' + Cp)) / (Cu^2 / (Cu + Cp)) = 8.97561 / 10.33871 = 0.868155,
# the 63 off units move C(0) by 63 x (Cu' Cp / (Cu' + Cp) - Cu Cp / (Cu + Cp))
# = 63 x (1.42179 - 1.44504) = -1.4646 fF, and C0 by (10.3974 + 2 x
# 381.4598) - 812.49775 = -39.1808 fF: C(0) = 100 - 39.1808 - 1.4646 =
# 59.3546 fF.
test array_model_scaled_by_hand {
    set table [array_model_table]
    set parts [nr::array::scaled $table tt 1.0 2.75 37.0]
    array_model_close 1.64701 [dict get $parts cp] "Cp" 1e-5
    set parts [nr::array::scaled $table tt 1.0 2.75 40.0]
    array_model_close 164.83 [dict get $parts c0] "C(0) with 40 um MIMs"
    array_model_close {11 21 42 83 165 330} [dict get $parts d] "d(k) with 40 um MIMs"
    set parts [nr::array::scaled $table tt 1.0 2.58 37.0]
    array_model_close 59.3546 [dict get $parts c0] "C(0) with 2.58 um units" 1e-4
    array_model_close [lmap value {11 21 42 83 165 330} {expr {$value * 0.8681555}}] [dict get $parts d] \
        "d(k) with 2.58 um units" 1e-4
}

# A step per unit at or above the unit itself leaves no bottom-plate
# parasitic: 11.78 fF a unit is taken against the 11.78375 fF unit, 11.79 fF
# is not
test array_model_step_per_unit_just_below_the_unit {
    foreach {per_unit fails} {11.78 0 11.79 1} {
        set d [list 11.0]
        for {set bit 1} {$bit < 6} {incr bit} {
            lappend d [expr {(1 << $bit) * $per_unit}]
        }
        set row {}
        foreach code [nr::array::table_codes 6] {
            set sum 100.0
            for {set bit 0} {$bit < 6} {incr bit} {
                if {$code >> $bit & 1} {
                    set sum [expr {$sum + [lindex $d $bit]}]
                }
            }
            dict set row $code $sum
        }
        set table [array_model_table]
        dict set table corners tt $row
        set status [catch {nr::array::scaled $table tt 1.0 2.75 37.0} message]
        if {$fails && !$status} {
            error "a step of $per_unit fF a unit passes"
        }
        if {$fails && ![string match "*step per unit, 11.79 fF, is not below the unit's 11.78 fF*" $message]} {
            error "a step of $per_unit fF a unit gives '$message'"
        }
        if {!$fails && $status} {
            error "a step of $per_unit fF a unit fails: $message"
        }
    }
}

# C(0) + extra = 100 fF and bits of 1, 2, 4, 8, 16 fF give T(k) = 100 + k
# up to code 31, and T(25) = 125. Bit 5 of 40 fF: T(32) = 140, so the step
# 31 to 32 is 140 / 131 - 1 = 6.8702% (the largest, last), range up 125 /
# 100 - 1 = 25% and down 1 - 125 / 171 = 26.9006%. Bit 5 of 20 fF: T(32) =
# 120, a step of 120 / 131 - 1 = -8.3969%, one reversal, and down 1 - 125 /
# 151 = 17.2185%. Bit 3 of 12 fF and bit 5 of 32 fF: T(8) = 112 after T(7) =
# 107, the largest step 112 / 107 - 1 = 4.6729% in the middle, and each carry
# into bit 4 or 5 falls by 3 fF (15 to 16, 31 to 32 and 47 to 48), three
# reversals. There T(25) = 129, up 29%, down 1 - 129 / 167 = 22.7545%, and
# the carry step 132 / 135 - 1 = -2.2222%. Binary bits: the largest step is
# the first, 1 / 100 = 1%, down 1 - 125 / 163 = 23.3129%, carry 1 / 131.
test array_model_trim_by_hand {
    foreach {d step code reversals up down carry} {
        {1 2 4 8 16 40} 6.8702 31 0 25.0 26.9006 6.8702
        {1 2 4 8 16 20} 8.3969 31 1 25.0 17.2185 -8.3969
        {1 2 4 12 16 32} 4.6729 7 3 29.0 22.7545 -2.2222
        {1 2 4 8 16 32} 1.0 0 0 25.0 23.3129 0.763359
    } {
        set figures [nr::array::trim 90e-15 [lmap value $d {expr {$value * 1e-15}}] 10e-15 25]
        foreach {key expected} [list step_max $step range_up $up range_down $down carry_step $carry] {
            if {abs([dict get $figures $key] - $expected) > 1e-4} {
                error "$key with bits of {$d} fF is [dict get $figures $key], by hand $expected"
            }
        }
        expect_equal [list $code $reversals 31] \
            [list [dict get $figures step_code] [dict get $figures reversals] [dict get $figures carry_code]] \
            "step code, reversals and carry code with bits of {$d} fF"
    }
}

# Exactly binary bits lie on a line: 100 fF at code 0 and 1 fF a code, so
# the ratio is 100. Bits of 1 and 3 fF give 100, 101, 103 and 104 fF at codes
# 0 to 3: slope (4 x 619 - 6 x 408) / (4 x 14 - 6^2) = 1.4 fF, intercept
# (408 - 1.4 x 6) / 4 = 99.9 fF, ratio 99.9 / 1.4 = 71.357.
test array_model_code_ratio_by_hand {
    set ratio [nr::array::code_ratio 90e-15 {1e-15 2e-15 4e-15 8e-15 16e-15 32e-15} 10e-15]
    if {abs($ratio - 100.0) > 1e-6} {
        error "code ratio of binary bits is $ratio, by hand 100"
    }
    set ratio [nr::array::code_ratio 95e-15 {1e-15 3e-15} 5e-15]
    if {abs($ratio - 71.357142857) > 1e-6} {
        error "code ratio of bits of 1 and 3 fF is $ratio, by hand 71.357"
    }
}
