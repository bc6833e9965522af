# Exported schematic netlists: kit devices only, no m= on our own cells
#
#   tclsh checks/netlist.tcl NETLIST TOP [LAYOUT_NETLIST ...]
#
# A cell drawn in layout has only a symbol in xschem, so the exported
# netlist names it without its .subckt. Each LAYOUT_NETLIST (the netlist that
# the layout generator writes) adds its cells, which are then walked too.

namespace eval nr::netlist {
    # kit devices that a signed-off block may hold
    variable devices {sg13_lv_nmos sg13_lv_pmos cap_cmim rppd}
}

# Reads the .subckt blocks of a netlist: name -> {ports {...} lines {...}}
proc nr::netlist::read {path} {
    if {![file exists $path]} {
        error "netlist: $path does not exist"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle

    # join continuation lines first, each keeping the number of its first line
    set lines {}
    set numbers {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
            lappend numbers $number
        }
    }

    set cells {}
    set current ""
    foreach line $lines number $numbers {
        set line [string trim $line]
        if {$line eq "" || [string match "\\**" $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$current ne ""} {
                error "netlist: line $number opens [lindex $words 1] inside $current"
            }
            set current [lindex $words 1]
            if {$current eq "" || [dict exists $cells $current]} {
                error "netlist: line $number: .subckt '$current' is missing or defined twice"
            }
            dict set cells $current [dict create ports [lrange $words 2 end] lines {}]
        } elseif {$keyword eq ".ends"} {
            if {$current eq ""} {
                error "netlist: line $number: .ends outside a .subckt"
            }
            set current ""
        } elseif {[string match ".*" $keyword]} {
            if {$current ne ""} {
                error "netlist: line $number: '$keyword' inside $current"
            }
        } elseif {$current eq ""} {
            error "netlist: line $number: '$line' outside a .subckt"
        } else {
            set cell [dict get $cells $current]
            dict lappend cell lines [list $number $words]
            dict set cells $current $cell
        }
    }
    if {$current ne ""} {
        error "netlist: $current has no .ends"
    }
    if {![dict size $cells]} {
        error "netlist: $path holds no .subckt"
    }
    return $cells
}

# Adds the cells of the netlists of laid-out cells to CELLS; a cell that is
# in both is an error
proc nr::netlist::add {cells paths} {
    foreach path $paths {
        dict for {name cell} [read $path] {
            if {[dict exists $cells $name]} {
                error "netlist: $name is defined in the schematic and again in $path"
            }
            dict set cells $name $cell
        }
    }
    return $cells
}

# Every element under TOP is a kit device or one of our own cells; returns
# the number of each kit device in the flattened cell
proc nr::netlist::check {cells top} {
    variable devices
    if {![dict exists $cells $top]} {
        error "netlist: no .subckt $top"
    }
    set counts {}
    foreach device $devices {
        dict set counts $device 0
    }
    return [walk $cells $top $counts {}]
}

proc nr::netlist::walk {cells cell counts path} {
    variable devices
    if {$cell in $path} {
        error "netlist: $cell contains itself"
    }
    foreach record [dict get $cells $cell lines] {
        lassign $record number words
        set name [lindex $words 0]
        if {![string match -nocase X* $name]} {
            error "netlist: $cell line $number: $name is an ideal element"
        }

        # the model or cell is the last word that is not a parameter
        set model ""
        set parameters {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                lappend parameters $word
            } elseif {[llength $parameters]} {
                error "netlist: $cell line $number: '$word' after the parameters"
            } else {
                set model $word
            }
        }
        if {$model in $devices} {
            foreach parameter $parameters {
                if {[string match -nocase m=* $parameter] && $parameter ne "m=1"} {
                    error "netlist: $cell line $number: $name has $parameter"
                }
            }
            dict incr counts $model
        } elseif {[dict exists $cells $model]} {
            if {[llength $parameters]} {
                error "netlist: $cell line $number: $name passes [join $parameters { }] to our own cell $model"
            }
            set ports [llength [dict get $cells $model ports]]
            set nets [expr {[llength $words] - 2}]
            if {$nets != $ports} {
                error "netlist: $cell line $number: $name gives $model $nets nets for $ports ports"
            }
            set counts [walk $cells $model $counts [linsert $path end $cell]]
        } else {
            error "netlist: $cell line $number: $name is a '$model', which is neither a kit device nor a cell of the netlist"
        }
    }
    return $counts
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc < 2} {
        puts stderr "usage: tclsh checks/netlist.tcl NETLIST TOP \[LAYOUT_NETLIST ...\]"
        exit 2
    }
    set layouts [lassign $argv path top]
    if {[catch {nr::netlist::check [nr::netlist::add [nr::netlist::read $path] $layouts] $top} counts]} {
        puts stderr $counts
        exit 1
    }
    puts "$top: [join [lmap {device count} $counts {list $count $device}] {, }]"
}
