# The one-transient clock and tracking benches against the reference bench
# of commit 45f360c, one corner each, each figure within its stated tolerance
#
# tclsh tools/compare_clock.tcl REFERENCE_LOG CLOCK_LOG TRACKING_LOG

namespace eval nr::compare {
    # figure, bench of the short run, kind of tolerance, tolerance. These
    # were written down before the first comparison was run.
    variable figures {
        code            clock    equal    0
        error_pct       clock    absolute 0.05
        startup_us      clock    absolute 0.02
        rise_ns         clock    relative 0.02
        fall_ns         clock    relative 0.02
        duty_pct        clock    absolute 0.1
        idd_ua          clock    relative 0.005
        icontrol_ua     clock    absolute 0.01
        error_15mhz_pct tracking absolute 0.1
    }
}

# name = value lines of a run log; a figure printed twice or not a number fails
proc nr::compare::read_log {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set values {}
    foreach line [split $text \n] {
        if {![regexp {^([a-z][a-z0-9_]*) = (\S+)\s*$} [string trim $line] -> name value]} continue
        if {![string is double -strict $value]} {
            error "$path: $name = $value is not a number"
        }
        if {[dict exists $values $name]} {
            error "$path prints $name twice"
        }
        dict set values $name $value
    }
    return $values
}

# One row a figure: name, reference, short, difference, tolerance, verdict
proc nr::compare::rows {reference clock tracking} {
    variable figures
    set rows {}
    foreach {name bench kind tolerance} $figures {
        set short [expr {$bench eq "clock" ? $clock : $tracking}]
        foreach {values where} [list $reference reference $short $bench] {
            if {![dict exists $values $name]} {
                error "the $where log has no $name"
            }
        }
        set long [dict get $reference $name]
        set now [dict get $short $name]
        switch -- $kind {
            equal {
                set difference [expr {$now - $long}]
                set ok [expr {$difference == 0}]
            }
            absolute {
                set difference [expr {$now - $long}]
                set ok [expr {abs($difference) <= $tolerance}]
            }
            relative {
                if {$long == 0} {
                    error "$name is 0 in the reference log"
                }
                set difference [expr {$now / $long - 1}]
                set ok [expr {abs($difference) <= $tolerance}]
            }
        }
        lappend rows [list $name $long $now $difference $kind $tolerance [expr {$ok ? "within" : "OUTSIDE"}]]
    }
    return $rows
}

proc nr::compare::report {rows {labels {Reference "One transient"}}} {
    set lines [list "| Figure | [join $labels { | }] | Difference | Tolerance | |" "|---|---|---|---|---|---|"]
    set outside 0
    foreach row $rows {
        lassign $row name long now difference kind tolerance verdict
        if {$kind eq "relative"} {
            set shown [format "%+.3f%%" [expr {100 * $difference}]]
            set allowed [format "%.3g%%" [expr {100 * $tolerance}]]
        } else {
            set shown [format %+.4g $difference]
            set allowed $tolerance
        }
        lappend lines "| $name | [format %.5g $long] | [format %.5g $now] | $shown | $allowed | $verdict |"
        incr outside [expr {$verdict ne "within"}]
    }
    return [list [join $lines \n] $outside]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 3} {
        puts stderr "usage: tclsh tools/compare_clock.tcl REFERENCE_LOG CLOCK_LOG TRACKING_LOG"
        exit 2
    }
    if {[catch {
        lassign [lmap path $argv {nr::compare::read_log $path}] reference clock tracking
        lassign [nr::compare::report [nr::compare::rows $reference $clock $tracking]] table outside
    } message]} {
        puts stderr "compare_clock: $message"
        exit 1
    }
    puts $table
    if {$outside} {
        puts "$outside figures outside their tolerance"
        exit 1
    }
}
