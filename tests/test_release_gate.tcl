# The release gate and the keeper of nr_core at each locked corner

set release_root [file join $::nr_root build tests release_gate]
file delete -force $release_root
proc release_gate_run {corner} {
    set name [dict get $corner name]
    return [once release_gate:$name {
        set files [dict create corner.spice [nr::spice::corner_lines $corner]]
        foreach {cell folder target} {nr_level xschem netlists nr_stage xschem netlists
                nr_caparray_stage netlist layout} {
            set path [file join $::nr_root build $folder $cell.spice]
            if {![file exists $path]} {
                error "$path is missing: run make $target"
            }
            set handle [open $path r]
            dict set files $cell.spice [read $handle]
            close $handle
        }
        nr::spice::run [file join $::release_root $name] \
            [file join $::nr_root bench release_gate.sp] $files {hold_v held_v supply_ua threshold_v}
    }]
}

set release_limits [nr::spice::read_limits [file join $::nr_root signoff clock.limits.toml]]

# With EN low the keeper holds C4 where M1 of stage 4 conducts backwards,
# near VREF1 + |Vtp|, and the gate's threshold must lie above VREF1 and at
# least 50 mV below that level, so that the pull-up lets go and stays off
foreach corner [dict get $release_limits corners] {
    set name [dict get $corner name]
    test release_gate_between_vref1_and_the_hold_level_$name [list apply {{corner} {
        set figures [release_gate_run $corner]
        set vref1 [expr {[dict get $corner vdd] / 3.0}]
        set threshold [dict get $figures threshold_v]
        set hold [dict get $figures hold_v]
        if {$threshold < $vref1 + 0.02} {
            error "threshold $threshold V is within 20 mV of VREF1"
        }
        if {$threshold > $hold - 0.05} {
            error "threshold $threshold V is within 50 mV of the hold level $hold V"
        }
        if {[dict get $figures held_v] > 0.2 * [dict get $corner vdd]} {
            error "the gate does not read C4 above its threshold at the hold level ($hold V)"
        }
    }} $corner]

    # keeper and gate load together, well inside the 10 uA of EN low
    test release_gate_and_keeper_current_$name [list apply {{corner} {
        set figures [release_gate_run $corner]
        if {[dict get $figures supply_ua] > 2.0} {
            error "the keeper and the gate draw [dict get $figures supply_ua] uA"
        }
    }} $corner]
}
