# The sizing held to an ngspice operating point of one stage at each corner

# Tolerance of each kind of figure: relative (a fraction) or absolute (V)
namespace eval nr::opcheck {
    variable tolerances {
        tail {relative 0.02}
        source {absolute 0.02}
        balance {absolute 0.02}
        tail_vsd {absolute 0.02}
        gm0 {relative 0.10}
        vref {absolute 0.001}
        string_current {relative 0.01}
        ron {relative 0.10}
    }
}

# .param lines of the stage deck for one corner
proc nr::opcheck::parameters {table corner} {
    set devices [dict get $table devices]
    set row [dict get $table corner $corner]
    set values [dict create string_w [dict get $table string width] string_l [dict get $table string unit_length]]
    foreach {name device} [list pair [dict get $devices pair_device] tail [dict get $devices tail_device] \
            reference [dict get $devices reference_device] replica [dict get $devices replica_device] \
            switch [dict get $table switch]] {
        foreach key {w l nf} {
            dict set values ${name}_$key [dict get $device $key]
        }
    }
    set values [dict merge $values [dict create \
        icontrol_5 [dict get $row at5 icontrol] icontrol_10 [dict get $row at10 icontrol] \
        icontrol_15 [dict get $row at15 icontrol] \
        icontrol_headroom [expr {2 * [dict get $row headroom itail]}]]]
    set lines {}
    dict for {name value} $values {
        lappend lines ".param $name=$value"
    }
    return [join $lines \n]\n
}

# What the sizing predicts for each printed figure at one corner, with the
# kind of tolerance it is held to
proc nr::opcheck::predictions {table corner} {
    set row [dict get $table corner $corner]
    set predictions [dict create \
        vref1 [list vref [dict get $row vref1]] \
        vref2 [list vref [dict get $row vref2]] \
        string_current [list string_current [dict get $row string_current]] \
        ron [list ron [dict get $row ron]] \
        tail_headroom [list tail [dict get $row headroom itail]] \
        tail_balance_headroom [list tail [dict get $row headroom itail]] \
        source_headroom [list source [dict get $row headroom source]] \
        tail_vsd_headroom [list tail_vsd [dict get $row headroom tail_vsd]]]
    foreach label {5 10 15} {
        set point [dict get $row at$label]
        dict set predictions tail_$label [list tail [dict get $point itail]]
        dict set predictions source_$label [list source [dict get $point source]]
        dict set predictions balance_$label [list balance [dict get $point balance]]
        dict set predictions gm0_$label [list gm0 [dict get $point gm0]]
    }
    return $predictions
}

# Compares printed figures with the predictions. Returns one record per
# figure, with the deviation and whether it lies within its tolerance.
proc nr::opcheck::compare {predictions figures} {
    variable tolerances
    set records {}
    dict for {name prediction} $predictions {
        lassign $prediction kind expected
        if {![dict exists $figures $name]} {
            error "opcheck: ngspice gave no $name"
        }
        if {![dict exists $tolerances $kind]} {
            error "opcheck: no tolerance for $kind"
        }
        set measured [dict get $figures $name]
        lassign [dict get $tolerances $kind] type tolerance
        if {$type eq "relative"} {
            if {$expected == 0} {
                error "opcheck: $name is predicted as zero, so no relative deviation exists"
            }
            set deviation [expr {($measured - $expected) / abs($expected)}]
        } else {
            set deviation [expr {$measured - $expected}]
        }
        lappend records [dict create name $name kind $kind type $type expected $expected measured $measured \
            deviation $deviation tolerance $tolerance pass [expr {abs($deviation) <= $tolerance}]]
    }
    return $records
}

proc nr::opcheck::corner {table corner deck folder} {
    set predictions [nr::opcheck::predictions $table [dict get $corner name]]
    set figures [nr::spice::run $folder $deck [dict create \
        corner.spice [nr::spice::corner_lines $corner] \
        sizes.spice [nr::opcheck::parameters $table [dict get $corner name]]] \
        [dict keys $predictions]]
    return [nr::opcheck::compare $predictions $figures]
}
