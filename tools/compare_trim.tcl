# The short trim set against the full sweep at each corner: the largest step
# and the reversals of both, which must agree within 0.05% and with no
# reversal that the short set misses
#
# tclsh tools/compare_trim.tcl CORNER SHORT_LOG LONG_LOG [CORNER SHORT_LOG LONG_LOG ...]

source [file join [file dirname [file normalize [info script]]] compare_clock.tcl]

namespace eval nr::compare {
    variable step_tolerance 0.05
}

# One row: corner, largest step short and long, their difference, reversals
# short and long, verdict
proc nr::compare::trim_row {corner short long} {
    variable step_tolerance
    foreach {values where} [list $short short $long long] {
        foreach name {step_max_pct reversals} {
            if {![dict exists $values $name]} {
                error "the $where log of $corner has no $name"
            }
        }
    }
    set step_short [dict get $short step_max_pct]
    set step_long [dict get $long step_max_pct]
    set reversals_short [dict get $short reversals]
    set reversals_long [dict get $long reversals]
    set difference [expr {$step_long - $step_short}]
    set agree [expr {abs($difference) <= $step_tolerance && $reversals_long <= $reversals_short}]
    return [list $corner $step_short $step_long $difference $reversals_short $reversals_long \
        [expr {$agree ? "agree" : "DIFFER"}]]
}

proc nr::compare::trim_report {rows} {
    set lines [list "| Corner | Largest step, short set | Full sweep | Difference | Reversals, short set | Full sweep | |" \
        "|---|---|---|---|---|---|---|"]
    set differ 0
    foreach row $rows {
        lassign $row corner step_short step_long difference reversals_short reversals_long verdict
        lappend lines [format "| %s | %.3f%% | %.3f%% | %+.3f%% | %d | %d | %s |" $corner $step_short $step_long \
            $difference [expr {int($reversals_short)}] [expr {int($reversals_long)}] $verdict]
        incr differ [expr {$verdict ne "agree"}]
    }
    return [list [join $lines \n] $differ]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc == 0 || $argc % 3} {
        puts stderr "usage: tclsh tools/compare_trim.tcl CORNER SHORT_LOG LONG_LOG \[...\]"
        exit 2
    }
    if {[catch {
        set rows {}
        foreach {corner short long} $argv {
            lappend rows [nr::compare::trim_row $corner [nr::compare::read_log $short] [nr::compare::read_log $long]]
        }
        lassign [nr::compare::trim_report $rows] table differ
    } message]} {
        puts stderr "compare_trim: $message"
        exit 1
    }
    puts $table
    if {$differ} {
        puts "$differ corners differ"
        exit 1
    }
}
