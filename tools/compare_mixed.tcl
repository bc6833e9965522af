# The clock bench at tt on the mixed netlist with our merged extraction of
# the stage array against the same with Magic's own: the same code, the
# period within 0.05% and the clock's edges within 10 ps
#
# tclsh tools/compare_mixed.tcl MERGED_LOG UNMERGED_LOG

source [file join [file dirname [file normalize [info script]]] compare_clock.tcl]

namespace eval nr::compare {
    variable extraction_figures {
        code        clock equal    0
        f_start_mhz clock relative 0.0005
        period_ns   clock relative 0.0005
        rise_ns     clock absolute 0.01
        fall_ns     clock absolute 0.01
        high_ns     clock absolute 0.01
    }
}

# The trimmed period and the time CLK is high, from the error and the duty
proc nr::compare::edges {values where} {
    foreach name {error_pct duty_pct} {
        if {![dict exists $values $name]} {
            error "the $where log has no $name"
        }
    }
    set period [expr {100.0 / (1 + [dict get $values error_pct] / 100.0)}]
    dict set values period_ns $period
    dict set values high_ns [expr {$period * [dict get $values duty_pct] / 100.0}]
    return $values
}

proc nr::compare::extraction_rows {merged unmerged} {
    variable figures
    variable extraction_figures
    set kept $figures
    set figures $extraction_figures
    set status [catch {
        nr::compare::rows [nr::compare::edges $unmerged unmerged] [nr::compare::edges $merged merged] {}
    } rows]
    set figures $kept
    if {$status} {
        error $rows
    }
    return $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 2} {
        puts stderr "usage: tclsh tools/compare_mixed.tcl MERGED_LOG UNMERGED_LOG"
        exit 2
    }
    if {[catch {
        lassign [lmap path $argv {nr::compare::read_log $path}] merged unmerged
        set rows [nr::compare::extraction_rows $merged $unmerged]
    } message]} {
        puts stderr "compare_mixed: [string map {"the reference log" "the unmerged log" "the clock log" "the merged log"} $message]"
        exit 1
    }
    lassign [nr::compare::report $rows {Unmerged Merged}] table outside
    puts $table
    if {$outside} {
        puts "$outside figures outside their tolerance"
        exit 1
    }
}
