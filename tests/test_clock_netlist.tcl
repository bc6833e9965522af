# The netlist check on small cases, and the exported clock against its sizing

source $::nr_root/checks/netlist.tcl

proc netlist_case {name {top outer}} {
    return [nr::netlist::check [nr::netlist::read [file join $::nr_root tests cases netlist_$name.spice]] $top]
}

# two inverters of one NMOS, one PMOS and one MIM each, and one rppd
test netlist_counts_kit_devices {
    expect_equal {sg13_lv_nmos 2 sg13_lv_pmos 2 cap_cmim 2 rppd 1} [netlist_case good] "counts"
}

test netlist_refuses_an_ideal_element {
    expect_error "*RLOAD is an ideal element*" {netlist_case ideal}
}

# The case is made here from the good one, so that no file of the project
# holds an m= on a cell of our own
test netlist_refuses_m_on_our_own_cell {
    set handle [open [file join $::nr_root tests cases netlist_good.spice] r]
    set text [read $handle]
    close $handle
    set line "XI2 M Y VDD VSS inner"
    if {[string first $line\n $text] < 0} {
        error "netlist_good.spice has no line '$line'"
    }
    set folder [file join $::nr_root build tests netlist]
    file mkdir $folder
    nr::spice::write_file $folder/own_m.spice [string map [list $line\n "$line m=2\n"] $text]
    expect_error "*passes m=2 to our own cell inner*" {
        nr::netlist::check [nr::netlist::read $folder/own_m.spice] outer
    }
}

test netlist_refuses_m_on_a_device {
    expect_error "*XMN has m=2*" {netlist_case device_m}
}

test netlist_refuses_an_unknown_cell {
    expect_error "*neither a kit device nor a cell*" {netlist_case unknown}
}

test netlist_refuses_too_few_nets {
    expect_error "*gives inner 3 nets for 4 ports*" {netlist_case short_nets}
}

test netlist_refuses_a_missing_ends {
    expect_error "*opens outer inside inner*" {netlist_case garbled}
}

test netlist_refuses_a_missing_file {
    expect_error "*does not exist*" {netlist_case nokit}
}

test netlist_refuses_a_missing_top {
    expect_error "*no .subckt ninramp_clock*" {netlist_case good ninramp_clock}
}

proc clock_netlist {} {
    set path [file join $::nr_root build xschem ninramp_clock.spice]
    if {![file exists $path]} {
        error "$path is missing: run make netlists"
    }
    return [nr::netlist::read $path]
}

# Four stages of C0 plus 1 + 2 + ... + 32 trim units, and 17 units of 9 x 9 um
# on each VREF tap: 2 pF / (1.5 fF x 81 + 0.16 fF x 9) = 16.3, and the
# watchdog's units
test clock_netlist_holds_kit_devices_only {
    set sizes [source [file join $::nr_root build sizing sizes.tcl]]
    set capacitor [dict get $sizes capacitor]
    set units [expr {4 * ([dict get $capacitor c0_units] + (1 << [dict get $capacitor bits]) - 1) + 2 * 17
        + [dict get $sizes watchdog units]}]
    set counts [nr::netlist::check [clock_netlist] ninramp_clock]
    expect_equal $units [dict get $counts cap_cmim] "MIM units"
    expect_equal [dict get $sizes string units] [dict get $counts rppd] "rppd units"
}

# Each trim bit's switch has one finger of 0.3 um for each of its units
test clock_netlist_scales_the_trim_switches {
    set cells [clock_netlist]
    set found {}
    foreach record [dict get $cells nr_stage lines] {
        set words [lindex $record 1]
        if {[regexp {^XMB([0-9])$} [lindex $words 0] -> bit]} {
            regexp {ng=([0-9]+)} $words -> fingers
            regexp {w=([0-9.]+)u} $words -> width
            dict set found $bit [list $fingers $width]
        }
    }
    foreach bit {0 1 2 3 4 5} {
        set weight [expr {1 << $bit}]
        if {![dict exists $found $bit]} {
            error "no switch for bit $bit"
        }
        lassign [dict get $found $bit] fingers width
        expect_equal $weight $fingers "fingers of bit $bit"
        if {abs($width - 0.3 * $weight) > 1e-9} {
            error "bit $bit switch is $width um wide, expected [expr {0.3 * $weight}]"
        }
    }
}

# Counted along the string from VSS: VREF2 after 3 units, VREF1 after 10, VDD after 30
test clock_netlist_taps_the_string {
    set cells [clock_netlist]
    set below {}
    foreach record [dict get $cells nr_vref lines] {
        set words [lindex $record 1]
        if {[lindex $words 4] eq "rppd"} {
            dict set below [lindex $words 1] [lindex $words 2]
        }
    }
    set position {}
    dict for {top bottom} $below {
        set count 0
        set node $top
        while {$node ne "VSS"} {
            if {![dict exists $below $node] || [incr count] > 100} {
                error "the string does not reach VSS from $top"
            }
            set node [dict get $below $node]
        }
        dict set position $top $count
    }
    expect_equal 3 [dict get $position VREF2] "units under VREF2"
    expect_equal 10 [dict get $position VREF1] "units under VREF1"
    expect_equal 30 [dict get $position VDD] "units under VDD"
}
