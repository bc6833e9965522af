# The trim sweep on the mixed netlist against the sizing's prediction: range
# up, range down and the largest step at each corner within a tenth of the
# predicted largest step, and both margins as the sizing counts them
#
# tclsh tools/compare_prediction.tcl TABLE LIMITS tt=LOG ss_cold=LOG ff_hot=LOG

source [file join [file dirname [file normalize [info script]]] compare_clock.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] sizing ngspice.tcl]

namespace eval nr::prediction {
    variable figures {range_up range_up_pct range_down range_down_pct step_max step_max_pct}
    variable share 0.1
}

proc nr::prediction::fail {message} {
    return -code error -errorcode {NINRAMP PREDICTION} "compare_prediction: $message"
}

# corner -> predicted trim figures, from build/sizing/table.tcl
proc nr::prediction::read_table {path corners} {
    if {![file readable $path]} {
        nr::prediction::fail "cannot read $path"
    }
    if {[catch {source $path} table]} {
        nr::prediction::fail "$path: $table"
    }
    set predicted {}
    foreach corner $corners {
        foreach key {range_up range_down step_max} {
            if {![dict exists $table corner $corner trim $key]} {
                nr::prediction::fail "$path has no trim $key at $corner"
            }
            set value [dict get $table corner $corner trim $key]
            # an infinite step would let every figure through
            if {![nr::spice::finite $value]} {
                nr::prediction::fail "$path: trim $key at $corner is '$value'"
            }
            dict set predicted $corner $key $value
        }
    }
    return $predicted
}

# One row a corner and figure: corner, figure, predicted, swept,
# difference, tolerance, verdict; then the margins of both
proc nr::prediction::compare {predicted swept step_limit range_limit} {
    variable figures
    variable share
    set rows {}
    set margins [dict create predicted {step Inf range Inf} swept {step Inf range Inf}]
    foreach corner [dict keys $predicted] {
        if {![dict exists $swept $corner]} {
            nr::prediction::fail "no trim sweep at $corner"
        }
        set tolerance [expr {$share * [dict get $predicted $corner step_max]}]
        set values [dict create predicted [dict get $predicted $corner] swept {}]
        foreach {key name} $figures {
            if {![dict exists $swept $corner $name]} {
                nr::prediction::fail "the sweep at $corner has no $name"
            }
            set measured [dict get $swept $corner $name]
            dict set values swept $key $measured
            set expected [dict get $predicted $corner $key]
            set difference [expr {$measured - $expected}]
            lappend rows [list $corner $key $expected $measured $difference $tolerance \
                [expr {abs($difference) <= $tolerance ? "within" : "OUTSIDE"}]]
        }
        foreach kind {predicted swept} {
            set step [expr {1 - [dict get $values $kind step_max] / $step_limit}]
            set range [expr {min([dict get $values $kind range_up], [dict get $values $kind range_down]) / $range_limit - 1}]
            if {$step < [dict get $margins $kind step]} {
                dict set margins $kind step $step
                dict set margins $kind step_corner $corner
            }
            if {$range < [dict get $margins $kind range]} {
                dict set margins $kind range $range
                dict set margins $kind range_corner $corner
            }
        }
    }
    return [list $rows $margins]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usable [expr {$argc >= 3}]
    set logs {}
    foreach argument [lrange $argv 2 end] {
        if {[regexp {^([a-z_]+)=(.+)$} $argument -> corner path]} {
            lappend logs $corner $path
        } else {
            set usable 0
        }
    }
    if {!$usable} {
        puts stderr "usage: tclsh tools/compare_prediction.tcl TABLE LIMITS tt=LOG ss_cold=LOG ff_hot=LOG"
        exit 2
    }
    if {[catch {
        set limits [nr::spice::read_limits [lindex $argv 1]]
        set corners [lmap corner [dict get $limits corners] {dict get $corner name}]
        set swept {}
        foreach {corner path} $logs {
            if {$corner ni $corners} {
                nr::prediction::fail "unknown corner '$corner'"
            }
            if {[dict exists $swept $corner]} {
                nr::prediction::fail "corner '$corner' given twice"
            }
            dict set swept $corner [nr::compare::read_log $path]
        }
        lassign [nr::prediction::compare [nr::prediction::read_table [lindex $argv 0] $corners] $swept \
            [nr::spice::limit $limits trim_step max] [nr::spice::limit $limits trim_range_up min]] rows margins
    } message]} {
        puts stderr $message
        exit 1
    }
    puts "| Corner | Figure | Sizing | Trim sweep | Difference | Tolerance | |"
    puts "|---|---|---|---|---|---|---|"
    set outside 0
    foreach row $rows {
        lassign $row corner key expected measured difference tolerance verdict
        puts [format "| %s | %s | %.3f%% | %.3f%% | %+.3f%% | %.3f%% | %s |" $corner $key $expected $measured $difference $tolerance $verdict]
        incr outside [expr {$verdict ne "within"}]
    }
    foreach kind {predicted swept} {
        puts [format "%s: step margin %.1f%% (%s), range margin %.1f%% (%s)" $kind \
            [expr {100 * [dict get $margins $kind step]}] [dict get $margins $kind step_corner] \
            [expr {100 * [dict get $margins $kind range]}] [dict get $margins $kind range_corner]]
    }
    if {$outside} {
        puts "$outside figures outside a tenth of the predicted step"
        exit 1
    }
}
