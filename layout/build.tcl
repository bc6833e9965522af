# Magic driver: draws one primitive cell and writes its layout and netlist
#
#   NR_GENERATOR=pair NR_CELL=nr_pair_m NR_OUT=build magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/build.tcl
#
# Magic keeps going after a script error and exits 0, so every step runs
# under catch and a failure ends the run with exit 1.

proc nr_build {} {
    global env
    foreach name {NR_GENERATOR NR_CELL NR_OUT} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "ninramp: $name is not set"
        }
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[info exists env(NR_ROOT)]} {
        set root $env(NR_ROOT)
    }
    set generator $env(NR_GENERATOR)
    set cell $env(NR_CELL)
    set params_file [expr {[info exists env(NR_PARAMS)] ? $env(NR_PARAMS) : "$root/layout/primitives/nr_$generator.params"}]

    # nr.tcl first, then the rest of the library in name order
    source $root/layout/lib/nr.tcl
    foreach file [lsort [glob -directory $root/layout/lib *.tcl]] {
        if {[file tail $file] ne "nr.tcl"} {
            source $file
        }
    }
    set source_file $root/layout/primitives/nr_$generator.tcl
    if {![file exists $source_file]} {
        error "ninramp: unknown generator '$generator'"
    }
    source $source_file

    set cells [nr::read_params $params_file]
    if {![dict exists $cells $cell]} {
        error "ninramp: $params_file has no cell $cell"
    }
    set params [dict get $cells $cell]

    # check and compute everything before a file is written
    set netlist [nr::${generator}::netlist $cell $params]
    set geometry [nr::${generator}::build $params]

    set layout_dir $env(NR_OUT)/layout
    set netlist_dir $env(NR_OUT)/netlist
    file mkdir $layout_dir $netlist_dir

    # a generator whose ports follow its parameters lists them itself
    if {[llength [info procs nr::${generator}::port_list]]} {
        set ports [nr::${generator}::port_list $params]
    } else {
        set ports [set nr::${generator}::ports]
    }
    nr::draw_cell $cell [dict get $geometry shapes] [dict get $geometry pins] $ports
    gds write $layout_dir/$cell.gds
    file mkdir $env(NR_OUT)/lef
    lef write $env(NR_OUT)/lef/$cell.lef -hide

    set handle [open $netlist_dir/$cell.spice w]
    puts -nonewline $handle $netlist
    close $handle

    # rings for the ring check, one a line: kind supply, the inside in nm, width
    file mkdir $env(NR_OUT)/rings
    file delete $env(NR_OUT)/rings/$cell.rings
    if {[dict exists $geometry rings]} {
        set handle [open $env(NR_OUT)/rings/$cell.rings w]
        foreach ring [dict get $geometry rings] {
            puts $handle [join $ring]
        }
        close $handle
    }
}

if {[catch nr_build message]} {
    puts stderr $message
    exit 1
}
exit 0
