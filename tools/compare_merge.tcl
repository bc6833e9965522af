# The capacitance bench on our merged extraction of nr_caparray_stage against
# Magic's own, every stage capacitance within 0.1% of the unmerged one
#
# tclsh tools/compare_merge.tcl MERGED_LOG UNMERGED_LOG

source [file join [file dirname [file normalize [info script]]] compare_clock.tcl]

namespace eval nr::compare {
    variable merge_tolerance 0.001
}

# Stage capacitances of a log, in the order it prints them
proc nr::compare::stage_figures {values} {
    return [lsearch -all -inline -regexp [dict keys $values] {^stage_c[1-4]_code[0-9]+_ff$}]
}

# One row a figure: name, merged, unmerged, relative difference, verdict
proc nr::compare::merge_rows {merged unmerged} {
    variable merge_tolerance
    set names [stage_figures $merged]
    foreach name [stage_figures $unmerged] {
        if {$name ni $names} {
            error "the merged log has no $name"
        }
    }
    foreach name $names {
        if {![dict exists $unmerged $name]} {
            error "the unmerged log has no $name"
        }
    }
    if {![llength $names]} {
        error "neither log prints a stage capacitance"
    }

    # The logs print ten digits, so a figure exactly 0.1% off can land one
    # binary rounding step past the tolerance. We allow a part in 1e9 of it,
    # far below the last printed digit.
    set limit [expr {$merge_tolerance * (1 + 1e-9)}]
    set rows {}
    foreach name $names {
        set value [dict get $merged $name]
        set reference [dict get $unmerged $name]
        if {$reference == 0} {
            error "$name is 0 in the unmerged log"
        }
        set difference [expr {($value - $reference) / abs($reference)}]
        lappend rows [list $name $value $reference $difference \
            [expr {abs($difference) <= $limit ? "within" : "OUTSIDE"}]]
    }
    return $rows
}

proc nr::compare::merge_report {rows} {
    set lines [list "| Figure | Merged (fF) | Unmerged (fF) | Difference |" "|---|---|---|---|"]
    set outside 0
    set worst {}
    set largest -1
    foreach row $rows {
        lassign $row name value reference difference verdict
        lappend lines [format "| %s | %.4f | %.4f | %+.4f%% |" $name $value $reference [expr {100 * $difference}]]
        incr outside [expr {$verdict ne "within"}]
        if {abs($difference) > $largest} {
            set largest [expr {abs($difference)}]
            set worst $row
        }
    }

    lappend lines "" [format "Worst figure: %s at %+.4f%%" [lindex $worst 0] [expr {100 * [lindex $worst 3]}]]
    return [list [join $lines \n] $outside]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 2} {
        puts stderr "usage: tclsh tools/compare_merge.tcl MERGED_LOG UNMERGED_LOG"
        exit 2
    }
    if {[catch {
        lassign [lmap path $argv {nr::compare::read_log $path}] merged unmerged
        lassign [nr::compare::merge_report [nr::compare::merge_rows $merged $unmerged]] table outside
    } message]} {
        puts stderr "compare_merge: $message"
        exit 1
    }
    puts $table
    if {$outside} {
        puts "$outside figures outside 0.1%"
        exit 1
    }
}
