# Device facts at each corner, from a deck that is typed out here

namespace eval nr::characterise {
    variable diode_currents {1e-6 2e-6 5e-6 10e-6 20e-6 40e-6}
    variable follower_currents {5e-6 10e-6 20e-6 40e-6}
    variable switch_current 10e-6
    variable node_points 4
    variable watchdog_drains {0 0.2 0.4 0.6 0.8}
}

proc nr::characterise::pmos {name drain gate source device} {
    return [nr::spice_mos $name sg13_lv_pmos $drain $gate $source vdd \
        [nr::nm [dict get $device w]] [nr::nm [dict get $device l]] [dict get $device nf]]
}

proc nr::characterise::nmos {name drain gate source device} {
    return [nr::spice_mos $name sg13_lv_nmos $drain $gate $source 0 \
        [nr::nm [dict get $device w]] [nr::nm [dict get $device l]] [dict get $device nf]]
}

proc nr::characterise::switch {name drain gate switch length} {
    return [nr::spice_mos $name sg13_lv_nmos $drain $gate 0 0 \
        [nr::nm [dict get $switch w]] [nr::nm [dict get $switch l_$length]] 1]
}

# Rail current of the 5, 10 and 15 MHz points, Icontrol/2 in proportion to f
proc nr::characterise::rail_currents {plan} {
    set rails {}
    foreach {label key} {5 frequency_low 10 frequency 15 frequency_high} {
        dict set rails $label [expr {[dict get $plan icontrol] / 2 * [dict get $plan $key] / [dict get $plan frequency]}]
    }
    return $rails
}

proc nr::characterise::watchdog_prefix {pair tail label} {
    return wd_${pair}_${tail}_$label
}

# One device of each candidate cell, as the stage uses it
proc nr::characterise::devices {cells} {
    set devices {}
    dict for {cell params} $cells {
        dict set devices $cell [dict create w [dict get $params w] l [dict get $params l] nf [dict get $params nf]]
    }
    return $devices
}

proc nr::characterise::deck {plan pairs tails unit_length} {
    variable diode_currents
    variable follower_currents
    variable switch_current
    variable node_points
    variable watchdog_drains

    set string [dict get $plan string]
    set vref1 [expr {double([dict get $string vref1_units]) / [dict get $string units]}]
    set itail [expr {[dict get $plan icontrol] / 2}]
    set switch [dict get $plan switch]

    set lines [list \
        "ninramp sizing: device characterisation at one corner" \
        ".include corner.spice" \
        "VDD vdd 0 {vdd}" \
        "VREF1 vref1 0 {vdd*$vref1}" \
        "VREF2 vref2 0 {vdd*[expr {double([dict get $string vref2_units]) / [dict get $string units]}]}"]
    set measures {}
    set nodesets {}

    # diodes with source and bulk on VDD, and followers with the gate at VREF1
    dict for {cell device} [dict merge $pairs $tails] {
        lappend lines "" "* $cell"
        set index 0
        foreach current $diode_currents {
            incr index
            set node ${cell}_d$index
            lappend lines [nr::characterise::pmos ${cell}_d$index $node $node vdd $device] "I${cell}_d$index $node 0 $current"
            lappend measures "let ${cell}_diode_$index = v(vdd) - v($node)"
            lappend nodesets "v($node)={vdd*0.6}"
        }
        if {![dict exists $pairs $cell]} continue
        set index 0
        foreach current $follower_currents {
            incr index
            set node ${cell}_f$index
            lappend lines [nr::characterise::pmos ${cell}_f$index 0 vref1 $node $device] "I${cell}_f$index vdd $node $current"
            lappend measures "let ${cell}_follower_$index = v(vdd) - v($node)"
            lappend nodesets "v($node)={vdd*0.75}"
        }
    }

    lappend lines "" "* discharge switch, on, at its shortest and longest length"
    foreach length {short long} {
        lappend lines \
            [nr::characterise::switch SW_$length sw_$length vdd $switch $length] \
            "ISW_$length vdd sw_$length $switch_current"
        lappend measures "let switch_$length = v(sw_$length) / $switch_current"
        lappend nodesets "v(sw_$length)=0.01"
    }

    lappend lines "" "* one string unit" \
        "XRU vdd ru 0 rppd w=[dict get $string width]u l=${unit_length}u b=0" \
        "VRU ru 0 0"
    lappend measures "let unit_resistance = v(vdd) / i(VRU)"

    # Stage node at points spread over 0 to VREF1: M1 of its own stage (on),
    # M3 (off), the pair of the next stage, whose M2 gate sits on it, and the
    # comparator's input pair with its other gate at VREF2 and its tail
    # current, both drains at ground
    set comparator [dict get $plan comparator]
    set cmp_device [dict merge {nf 1} [dict get $comparator input]]
    set node_measures {}
    dict for {cell device} $pairs {
        lappend lines "" "* stage node with $cell"
        for {set index 1} {$index <= $node_points} {incr index} {
            set bias [expr {($index - 0.5) / $node_points * $vref1}]
            set node ${cell}_n$index
            lappend lines \
                "V$node $node 0 dc {vdd*$bias} ac 1" \
                "I${cell}_s$index vdd ${cell}_s$index $itail" \
                [nr::characterise::pmos ${cell}_m1_$index $node vref1 ${cell}_s$index $device] \
                [nr::characterise::switch ${cell}_m3_$index $node 0 $switch short] \
                "I${cell}_t$index vdd ${cell}_t$index $itail" \
                [nr::characterise::pmos ${cell}_next1_$index 0 vref1 ${cell}_t$index $device] \
                [nr::characterise::pmos ${cell}_next2_$index 0 $node ${cell}_t$index $device] \
                "I${cell}_c$index vdd ${cell}_c$index [dict get $plan comparator_current]" \
                [nr::characterise::pmos ${cell}_cmpp_$index 0 $node ${cell}_c$index $cmp_device] \
                [nr::characterise::pmos ${cell}_cmpm_$index 0 vref2 ${cell}_c$index $cmp_device]
            lappend node_measures "let ${cell}_node_$index = -imag(i(V$node)) / (2 * pi * 1e6)"
            lappend nodesets "v(${cell}_s$index)={vdd*0.75}" "v(${cell}_t$index)={vdd*0.75}" \
                "v(${cell}_c$index)={vdd*0.6}"
        }
    }

    # watchdog sense inverter at its threshold
    set watchdog [dict get $plan watchdog]
    set sense [dict get $watchdog sense]
    lappend lines "" "* watchdog sense inverter, input on output" \
        [nr::characterise::nmos wd_sense_n wd_vm wd_vm 0 [dict merge {nf 1} [dict get $sense n]]] \
        [nr::characterise::pmos wd_sense_p wd_vm wd_vm vdd [dict merge {nf 1} [dict get $sense p]]]
    lappend measures "let sense_vm = v(wd_vm)"

    # MWD on a rail of every pair and tail, its drain held at points over the ramp
    set mwd [dict create w [dict get $watchdog w] l [dict get $watchdog l] nf 1]
    dict for {pair pair_device} $pairs {
        dict for {tail tail_device} $tails {
            dict for {label current} [nr::characterise::rail_currents $plan] {
                set prefix [nr::characterise::watchdog_prefix $pair $tail $label]
                lappend lines "" "* watchdog current with $pair and $tail, $label MHz" \
                    [nr::characterise::pmos ${prefix}_ref ${prefix}_x ${prefix}_rail vdd $tail_device] \
                    [nr::characterise::pmos ${prefix}_rep ${prefix}_rail vref1 ${prefix}_x $pair_device] \
                    "I$prefix ${prefix}_rail 0 $current"
                lappend nodesets "v(${prefix}_rail)={vdd*0.5}" "v(${prefix}_x)={vdd*0.8}"
                set index 0
                foreach drain $watchdog_drains {
                    incr index
                    lappend lines \
                        [nr::characterise::pmos ${prefix}_mwd$index ${prefix}_d$index ${prefix}_rail vdd $mwd] \
                        "V${prefix}_d$index ${prefix}_d$index 0 $drain"
                    lappend measures "let ${prefix}_$index = i(V${prefix}_d$index)"
                }
            }
        }
    }

    # Every node fed by a current source starts near its answer, because
    # from zero the devices are off and the first matrix is singular.
    lappend lines "" ".nodeset [join $nodesets]" "" ".control" "op"
    lappend lines {*}$measures "print [nr::characterise::names $measures]"
    lappend lines "ac lin 1 1meg 1meg" {*}$node_measures "print [nr::characterise::names $node_measures]"
    lappend lines ".endc" ".end"
    return [list [join $lines \n]\n [concat [nr::characterise::names $measures] [nr::characterise::names $node_measures]]]
}

proc nr::characterise::names {measures} {
    set names {}
    foreach measure $measures {
        lappend names [lindex $measure 1]
    }
    return $names
}

# Runs the deck at one corner and fits every device
proc nr::characterise::corner {plan pairs tails unit_length corner folder} {
    variable diode_currents
    variable follower_currents
    variable node_points

    lassign [nr::characterise::deck $plan $pairs $tails $unit_length] deck names
    file mkdir $folder
    nr::spice::write_file $folder/characterise.sp $deck
    set figures [nr::spice::run $folder $folder/characterise.sp \
        [dict create corner.spice [nr::spice::corner_lines $corner]] $names]

    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set string [dict get $plan string]
    set vgb_follower [expr {$vdd * (1 - double([dict get $string vref1_units]) / [dict get $string units])}]

    set fits {}
    dict for {cell device} [dict merge $pairs $tails] {
        set ratio [expr {double([dict get $device w]) / [dict get $device l]}]
        set points {}
        set index 0
        foreach current $diode_currents {
            incr index
            lappend points [list [dict get $figures ${cell}_diode_$index] 0.0 $current $ratio]
        }
        if {[dict exists $pairs $cell]} {
            set index 0
            foreach current $follower_currents {
                incr index
                lappend points [list $vgb_follower [dict get $figures ${cell}_follower_$index] $current $ratio]
            }
        }
        dict set fits $cell [nr::ekv::fit $points $temp]
    }

    set nodes {}
    dict for {cell device} $pairs {
        set values {}
        for {set index 1} {$index <= $node_points} {incr index} {
            set capacitance [dict get $figures ${cell}_node_$index]
            if {$capacitance <= 0} {
                error "characterise: stage node capacitance $capacitance with $cell at point $index is not positive"
            }
            lappend values $capacitance
        }
        dict set nodes $cell [expr {[tcl::mathop::+ {*}$values] / $node_points}]
    }

    return [dict create fits $fits nodes $nodes \
        switch_short [dict get $figures switch_short] \
        switch_long [dict get $figures switch_long] \
        unit_resistance [dict get $figures unit_resistance] \
        watchdog [nr::characterise::watchdog $plan $pairs $tails $figures]]
}

# Vm of the sense inverter, and the MWD current at each rail current,
# pair, tail and drain point
proc nr::characterise::watchdog {plan pairs tails figures} {
    variable watchdog_drains
    set vm [nr::characterise::positive $figures sense_vm "the watchdog sense threshold"]
    set rails [nr::characterise::rail_currents $plan]
    set currents {}
    foreach pair [dict keys $pairs] {
        foreach tail [dict keys $tails] {
            foreach label [dict keys $rails] {
                set prefix [nr::characterise::watchdog_prefix $pair $tail $label]
                set values {}
                for {set index 1} {$index <= [llength $watchdog_drains]} {incr index} {
                    lappend values [nr::characterise::positive $figures ${prefix}_$index \
                        "the MWD current with $pair and $tail at $label MHz, drain point $index"]
                }
                dict set currents $pair $tail $label $values
            }
        }
    }
    return [dict create vm $vm drains $watchdog_drains rails $rails currents $currents]
}

proc nr::characterise::positive {figures name what} {
    if {![dict exists $figures $name]} {
        error "characterise: no figure $name for $what"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "characterise: $name = '$value' for $what is not a finite number"
    }
    if {$value <= 0} {
        error "characterise: $name = $value for $what is not positive"
    }
    return [expr {double($value)}]
}

# The kit's typical rppd sheet resistance, from its corner library
proc nr::characterise::sheet_resistance {} {
    set path [nr::spice::pdk]/libs.tech/ngspice/models/cornerRES.lib
    if {![file readable $path]} {
        error "characterise: cannot read $path"
    }
    set handle [open $path r]
    set section ""
    set value ""
    foreach line [split [read $handle] \n] {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)} $line -> name]} {
            set section $name
        } elseif {$section eq "res_typ" && [regexp {^\s*\.param\s+rsh_rppd\s*=\s*(\S+)} $line -> number]} {
            set value $number
        }
    }
    close $handle
    if {![string is double -strict $value] || $value <= 0} {
        error "characterise: no rsh_rppd in the res_typ section of $path"
    }
    return $value
}

# Length of a string unit for the planned string current at the typical corner
proc nr::characterise::unit_length {plan vdd} {
    set string [dict get $plan string]
    set resistance [expr {$vdd / ([dict get $string units] * [dict get $string current])}]
    set length [expr {$resistance * [dict get $string width] / [nr::characterise::sheet_resistance]}]
    return [expr {round($length * 10) / 10.0}]
}
