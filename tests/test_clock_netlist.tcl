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

# A schematic that names a laid-out cell by its symbol alone, with the
# layout netlists that define it
proc netlist_with_layout {schematic layouts} {
    set cases [file join $::nr_root tests cases]
    set paths [lmap name $layouts {file join $cases netlist_$name.spice}]
    return [nr::netlist::check [nr::netlist::add [nr::netlist::read $cases/netlist_$schematic.spice] $paths] outer]
}

# two inverters of the layout's inner, each with a MIM and a dummy MIM
test netlist_adds_a_layout_netlist {
    expect_equal {sg13_lv_nmos 2 sg13_lv_pmos 2 cap_cmim 4 rppd 1} [netlist_with_layout schematic_only layout_inner] "counts"
    expect_error "*'inner', which is neither a kit device nor a cell*" {netlist_with_layout schematic_only {}}
}

test netlist_refuses_a_cell_in_the_schematic_and_the_layout {
    expect_error "*inner is defined in the schematic and again in *netlist_layout_inner.spice*" {
        netlist_with_layout good layout_inner
    }
    expect_error "*inner is defined * again in *netlist_layout_inner.spice*" {
        netlist_with_layout schematic_only {layout_inner layout_inner}
    }
}

test netlist_refuses_a_missing_or_garbled_layout_netlist {
    expect_error "*netlist_nokit.spice does not exist*" {netlist_with_layout schematic_only {layout_inner nokit}}
    expect_error "*opens outer inside inner*" {netlist_with_layout schematic_only garbled}
    expect_error "*holds no .subckt*" {
        nr::netlist::add [nr::netlist::read [file join $::nr_root tests cases netlist_schematic_only.spice]] \
            [list [file join $::nr_root tests cases netlist_layout_empty.spice]]
    }
}

# The layout's cells are walked like the schematic's own
test netlist_walks_the_layout_netlist {
    expect_error "*RLOAD is an ideal element*" {netlist_with_layout schematic_only layout_ideal}
}

# From the command line, as the Makefile runs it
test netlist_command_takes_layout_netlists {
    set cases [file join $::nr_root tests cases]
    set output [exec tclsh $::nr_root/checks/netlist.tcl $cases/netlist_schematic_only.spice outer $cases/netlist_layout_inner.spice]
    expect_equal "outer: 2 sg13_lv_nmos, 2 sg13_lv_pmos, 4 cap_cmim, 1 rppd" $output "output"
    if {![catch {exec tclsh $::nr_root/checks/netlist.tcl $cases/netlist_schematic_only.spice outer $cases/netlist_nokit.spice} output]} {
        error "a missing layout netlist passes: $output"
    }
    expect_equal 1 [lindex $::errorCode 2] "exit status with a missing layout netlist"
}

# The exported clock with the cells of the stage array's layout netlist, as
# the Makefile checks it
proc clock_netlist {} {
    set path [file join $::nr_root build xschem ninramp_clock.spice]
    set array [file join $::nr_root build netlist nr_caparray_stage.spice]
    foreach file [list $path $array] {
        if {![file exists $file]} {
            error "$file is missing: run make netlists"
        }
    }
    return [nr::netlist::add [nr::netlist::read $path] [list $array]]
}

# The stage array holds 4 x (1 + 63) units and 4 x 2 C0 MIMs, with dummy
# units in a ring around its 16 x 17 grid (18 x 19 - 16 x 17 = 70) and in its
# middle column (16), and 3 dummy MIMs in the fixed row: 353. Each VREF tap
# has 17 units of 9 x 9 um, 2 pF / (1.5 fF x 81 + 0.16 fF x 9) = 16.3, and
# the watchdog its own units.
test clock_netlist_holds_kit_devices_only {
    set sizes [source [file join $::nr_root build sizing sizes.tcl]]
    set capacitor [dict get $sizes capacitor]
    set entry [dict get [nr::read_params [file join $::nr_root layout primitives nr_caparray.params]] nr_caparray_stage]
    set rows [dict get $entry rows]
    set columns [dict get $entry columns]
    set middle [llength [lsearch -all [lindex [dict get $entry map] 0] -]]
    set stages [expr {4 * (1 << [dict get $capacitor bits]) + 4 * 2}]
    set ring [expr {($rows + 2) * ($columns + 2) - $rows * $columns}]
    set dummies [expr {$ring + $middle * $rows + 2 + $middle}]
    expect_equal 353 [expr {$stages + $dummies}] "MIMs of the stage array"
    set units [expr {$stages + $dummies + 2 * 17 + [dict get $sizes watchdog units]}]
    set counts [nr::netlist::check [clock_netlist] ninramp_clock]
    expect_equal $units [dict get $counts cap_cmim] "MIMs"
    expect_equal [dict get $sizes string units] [dict get $counts rppd] "rppd units"
}

# The core has one stage array, its trim inputs in order, and each trim
# bit's switch in every stage has one finger of 0.3 um for each of its units
test clock_netlist_scales_the_trim_switches {
    set cells [clock_netlist]
    set arrays {}
    foreach record [dict get $cells nr_core lines] {
        set words [lindex $record 1]
        if {[lindex $words end] eq "nr_caparray_stage"} {
            lappend arrays [join [lrange $words 1 end-1]]
        }
    }
    expect_equal [list {C1 C2 C3 C4 TRIM[0] TRIM[1] TRIM[2] TRIM[3] TRIM[4] TRIM[5] VSS}] $arrays "stage arrays in nr_core"
    expect_equal {C1 C2 C3 C4 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VSS} [dict get $cells nr_caparray_stage ports] "array ports"

    set found {}
    foreach record [dict get $cells nr_caparray_stage lines] {
        set words [lindex $record 1]
        if {[lindex $words 5] ne "sg13_lv_nmos"} continue
        if {![regexp {^XS([A-D])([0-9])$} [lindex $words 0] -> stage bit]} {
            error "unexpected switch [lindex $words 0]"
        }
        expect_equal TRIM$bit [lindex $words 2] "gate of [lindex $words 0]"
        regexp {ng=([0-9]+)} $words -> fingers
        regexp {w=([0-9.]+)u} $words -> width
        dict set found $stage$bit [list $fingers $width]
    }
    expect_equal 24 [dict size $found] "switches"
    foreach stage {A B C D} {
        foreach bit {0 1 2 3 4 5} {
            set weight [expr {1 << $bit}]
            if {![dict exists $found $stage$bit]} {
                error "no switch for bit $bit of stage $stage"
            }
            lassign [dict get $found $stage$bit] fingers width
            expect_equal $weight $fingers "fingers of bit $bit"
            if {abs($width - 0.3 * $weight) > 1e-9} {
                error "bit $bit switch is $width um wide, expected [expr {0.3 * $weight}]"
            }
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
