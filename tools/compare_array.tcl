# Holds the sizing's round-1 model of the stage array against the capacitance
# bench of the array as drawn now
#
#   tclsh tools/compare_array.tcl build/sizing/table.tcl tt=LOG ss_cold=LOG ff_hot=LOG
#
# The model is the 'previous model' of the sizing's table, and the bench
# figure is the mean of the four stages at a code. Every code of the table
# must hold within 3% at every corner.

source [file join [file dirname [file normalize [info script]]] array_table.tcl]

namespace eval nr::comparearray {
    variable limit 0.03
    variable bits 6
}

proc nr::comparearray::fail {message} {
    return -code error -errorcode {NINRAMP COMPAREARRAY} "compare array: $message"
}

# corner -> code -> fF of the previous round
proc nr::comparearray::model {table where} {
    variable bits
    if {[catch {dict exists $table previous model} found] || !$found} {
        nr::comparearray::fail "$where has no previous model"
    }
    set model [dict get $table previous model]
    set codes [nr::arraytable::codes $bits]
    foreach corner $nr::arraytable::corners {
        if {[catch {dict exists $model $corner} found] || !$found} {
            nr::comparearray::fail "$where has no model at $corner"
        }
        set row [dict get $model $corner]
        if {[catch {lsort -integer [dict keys $row]} given] || $given ne $codes} {
            nr::comparearray::fail "the model at $corner gives the codes '$given', the table's are '$codes'"
        }
        dict for {code value} $row {
            if {![string is double -strict $value] || !($value > 0)} {
                nr::comparearray::fail "the model at $corner code $code reads '$value', not a capacitance"
            }
        }
    }
    return $model
}

proc nr::comparearray::read_model {path} {
    if {![file readable $path]} {
        nr::comparearray::fail "cannot read $path"
    }
    if {[catch {source $path} table]} {
        nr::comparearray::fail "$path: $table"
    }
    return [nr::comparearray::model $table $path]
}

# corner -> the name = number lines of its log
proc nr::comparearray::read_benches {logs} {
    set corners $nr::arraytable::corners
    foreach corner [dict keys $logs] {
        if {$corner ni $corners} {
            nr::comparearray::fail "unknown corner '$corner', the locked corners are [join $corners {, }]"
        }
    }
    set benches {}
    foreach corner $corners {
        if {![dict exists $logs $corner]} {
            nr::comparearray::fail "no log for corner $corner"
        }
        set path [dict get $logs $corner]
        try {
            set values [nr::arraytable::read_log $path]
        } trap {NINRAMP ARRAYTABLE} message {
            nr::comparearray::fail [regsub {^array table: } $message {}]
        }

        dict set benches $corner $values
    }
    return $benches
}

# One row a corner and code: corner, code, model, bench, deviation
proc nr::comparearray::rows {model benches} {
    variable bits
    set rows {}
    foreach corner $nr::arraytable::corners {
        if {![dict exists $benches $corner]} {
            nr::comparearray::fail "no bench figures at $corner"
        }
        try {
            set means [nr::arraytable::corner_row [dict get $benches $corner] $bits "the $corner log"]
        } trap {NINRAMP ARRAYTABLE} message {
            nr::comparearray::fail [regsub {^array table: } $message {}]
        }
        dict for {code bench} $means {
            set value [dict get $model $corner $code]
            lappend rows [list $corner $code $value $bench [expr {$value / $bench - 1}]]
        }
    }
    return $rows
}

# A line a corner with its worst code, then the verdict
proc nr::comparearray::report {rows} {
    variable limit
    set lines {}
    set past {}
    foreach corner $nr::arraytable::corners {
        set worst {}
        foreach row [lsearch -all -inline -index 0 -exact $rows $corner] {
            set deviation [lindex $row 4]

            # written as not within, so that a NaN counts as past
            if {!(abs($deviation) <= $limit)} {
                lappend past "$corner code [lindex $row 1]"
            }
            if {$worst eq "" || abs($deviation) > abs([lindex $worst 4])} {
                set worst $row
            }
        }
        if {$worst eq ""} {
            nr::comparearray::fail "no figures at $corner"
        }
        lassign $worst -> code value bench deviation
        lappend lines [format "%-7s worst at code %2d: model %.2f fF, bench %.2f fF, %+.2f%%" \
            $corner $code $value $bench [expr {100 * $deviation}]]
    }

    set percent [format %g [expr {100 * $limit}]]
    if {[llength $past]} {
        lappend lines "FAIL: [llength $past] of [llength $rows] figures past ${percent}% ([join $past {, }])"
    } else {
        lappend lines "PASS: all [llength $rows] figures within ${percent}%"
    }
    return [list [join $lines \n] [llength $past]]
}

if {[info exists argv0] && [file tail $argv0] eq "compare_array.tcl"} {
    if {$argc < 2} {
        puts stderr "usage: tclsh tools/compare_array.tcl TABLE tt=LOG ss_cold=LOG ff_hot=LOG"
        exit 2
    }
    set logs {}
    foreach argument [lrange $argv 1 end] {
        if {![regexp {^([a-z_]+)=(.+)$} $argument -> corner path]} {
            puts stderr "compare array: '$argument' is not CORNER=LOG"
            exit 2
        }
        if {[dict exists $logs $corner]} {
            puts stderr "compare array: two logs for corner $corner"
            exit 2
        }
        dict set logs $corner $path
    }
    if {[catch {
        set model [nr::comparearray::read_model [lindex $argv 0]]
        set rows [nr::comparearray::rows $model [nr::comparearray::read_benches $logs]]
        lassign [nr::comparearray::report $rows] text past
    } message]} {
        puts stderr $message
        exit 1
    }
    puts $text
    exit [expr {$past > 0}]
}
