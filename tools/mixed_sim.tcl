# The clock's benches on the mixed netlist: the schematic of the rest with
# our extraction of the stage array, at a locked corner or in a mismatch
# sample, and the binding rows of the limits judged on what they print
#
#   tclsh tools/mixed_sim.tcl run OUT DECK ARRAY CORNER [SEED]
#   tclsh tools/mixed_sim.tcl judge LIMITS OUT ...
#
# signoff holds the array's schematic to the ROW/schematic items, so this
# stands in for them on the netlist the clock is trimmed for.

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/sizing/ngspice.tcl

namespace eval nr::mixed {
    variable limits_path signoff/clock.limits.toml
}

proc nr::mixed::fail {message} {
    return -code error -errorcode {NINRAMP MIXED} "mixed: $message"
}

proc nr::mixed::read_text {path} {
    if {![file readable $path]} {
        nr::mixed::fail "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc nr::mixed::corner {limits name} {
    foreach corner [dict get $limits corners] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    nr::mixed::fail "no locked corner named '$name'"
}

# A sample takes the kit's mismatch sections and its own seed
proc nr::mixed::model_lines {corner seed} {
    set lines [nr::spice::corner_lines $corner]
    if {$seed > 0} {
        set lines [regsub -all -line {^(\.lib \S+ \S+)$} $lines {\1_mismatch}]
        append lines ".option seed=$seed\n"
    }
    return $lines
}

# The bench deck without its own models and supply, and with the array's
# subcircuit
proc nr::mixed::deck {deck_text array_text corner seed} {
    if {![regexp -line {^\.subckt nr_caparray_stage\s} $array_text]} {
        nr::mixed::fail "the array netlist defines no nr_caparray_stage"
    }
    if {[regexp -line {^\.subckt nr_caparray_stage\s} $deck_text]} {
        nr::mixed::fail "the bench deck has its own nr_caparray_stage"
    }
    if {![regexp -line {^\.control\s*$} $deck_text]} {
        nr::mixed::fail "the bench deck has no .control section"
    }
    set lines [lrange [split $deck_text \n] 1 end]
    set kept [lsearch -all -inline -not -regexp $lines {^\.lib\s|^\.param vdd=\S+\s*$}]
    set title "* mixed netlist at [dict get $corner name][expr {$seed > 0 ? ", sample seed $seed" : ""}]"
    return "$title\n[nr::mixed::model_lines $corner $seed].include array.spice\n[join $kept \n]\n"
}

# Every name = number line a run printed, in order
proc nr::mixed::figures {text where} {
    set figures {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![regexp {^([a-z][a-z0-9_]*) = (\S+)$} $line -> name value]} continue
        if {![nr::spice::finite $value]} {
            nr::mixed::fail "$where prints $name = $value, which is not a finite number"
        }
        lappend figures $name [expr {double($value)}]
    }
    return $figures
}

# Digits only, since string is integer takes hex, octal and blanks
proc nr::mixed::whole {text} {
    return [regexp {^(0|[1-9][0-9]*)$} $text]
}

proc nr::mixed::run {root out deck_path array_path corner_name seed} {
    set limits [nr::spice::read_limits [file join $root $nr::mixed::limits_path]]
    set corner [nr::mixed::corner $limits $corner_name]
    if {![nr::mixed::whole $seed]} {
        nr::mixed::fail "the seed '$seed' is not a whole number"
    }
    set bench [regsub {^tb_(.*?)(_long)?$} [file rootname [file tail $deck_path]] {\1}]
    set deck [nr::mixed::deck [nr::mixed::read_text $deck_path] \
        [nr::mixed::read_text $array_path] $corner $seed]

    # sign-off writes the project's root for $ROOT
    set deck [string map [list {$ROOT} $root] $deck]

    file delete -force $out
    file mkdir $out
    nr::spice::write_file $out/mixed.sp $deck
    set started [clock milliseconds]
    nr::spice::run $out/run $out/mixed.sp [dict create array.spice [nr::mixed::read_text $array_path]] {}
    set log [nr::mixed::read_text $out/run/ngspice.log]
    set figures [nr::mixed::figures $log $out/run/ngspice.log]
    if {[llength $figures] == 0} {
        nr::mixed::fail "$out/run/ngspice.log prints no figure"
    }

    set lines [list "bench = $bench" "corner = $corner_name" "seed = $seed" \
        "array = [file normalize $array_path]" \
        "wall_s = [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]"]
    foreach {name value} $figures {
        lappend lines "$bench.$name = $value"
    }
    nr::spice::write_file $out/figures.txt "[join $lines \n]\n"
    return $figures
}

# One run folder's record: bench, corner, seed and figures
proc nr::mixed::read_run {folder} {
    set path $folder/figures.txt
    set record [dict create folder $folder figures {}]
    foreach line [split [nr::mixed::read_text $path] \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^(\S+) = (.*)$} $line -> key value]} {
            nr::mixed::fail "$path: '$line' is not key = value"
        }
        if {$key in {bench corner seed array wall_s}} {
            dict set record $key $value
        } elseif {[nr::spice::finite $value]} {
            dict lappend record figures $key $value
        } else {
            nr::mixed::fail "$path: $key reads '$value', not a finite number"
        }
    }
    foreach key {bench corner seed} {
        if {![dict exists $record $key]} {
            nr::mixed::fail "$path has no $key"
        }
    }
    if {![nr::mixed::whole [dict get $record seed]]} {
        nr::mixed::fail "$path: the seed '[dict get $record seed]' is not a whole number"
    }
    return $record
}

# Binding rows of the benches that ran: every value each run printed under
# the row's figure must lie within the row's bounds. A row with samples is
# judged on the sample runs of its bench, the others at each of their corners.
proc nr::mixed::judge {limits records} {
    set benches [lsort -unique [lmap record $records {dict get $record bench}]]
    set rows {}
    set failed 0
    foreach spec [dict get $limits specs] {
        if {[dict exists $spec stretch] && [dict get $spec stretch]} continue
        set name [dict get $spec name]
        lassign [split [dict get $spec figure] .] bench figure
        if {$bench ni $benches} continue

        set samples 0
        if {[dict exists $spec samples]} {
            set samples [dict get $spec samples]
        }
        set corners [lmap corner [dict get $limits corners] {dict get $corner name}]
        if {[dict exists $spec corners]} {
            set corners [dict get $spec corners]
        }
        set runs {}
        foreach record $records {
            if {[dict get $record bench] ne $bench} continue
            if {$samples > 0 ? [dict get $record seed] > 0 : ([dict get $record seed] == 0 && [dict get $record corner] in $corners)} {
                lappend runs $record
            }
        }
        if {$samples > 0 && [llength $runs] == 0} {
            lappend rows [list $name "not judged" "no sample run of $bench here (make long)"]
            continue
        }

        set problems {}
        if {$samples > 0 && [llength $runs] < $samples} {
            lappend problems "[llength $runs] of $samples samples ran"
        }
        if {$samples == 0} {
            foreach corner $corners {
                if {[llength [lsearch -all -exact [lmap run $runs {dict get $run corner}] $corner]] == 0} {
                    lappend problems "no run at $corner"
                }
            }
        }
        set worst ""
        set worst_margin Inf
        foreach run $runs {
            set values [lmap {key value} [dict get $run figures] {
                if {$key ne "$bench.$figure"} continue
                set value
            }]
            if {[llength $values] == 0} {
                lappend problems "[dict get $run folder] prints no $bench.$figure"
                continue
            }
            foreach value $values {
                set margin Inf
                if {[dict exists $spec min]} {
                    set margin [expr {min($margin, $value - [dict get $spec min])}]
                }
                if {[dict exists $spec max]} {
                    set margin [expr {min($margin, [dict get $spec max] - $value)}]
                }
                if {$margin < $worst_margin} {
                    set worst_margin $margin
                    set where [dict get $run corner]
                    if {[dict get $run seed] > 0} {
                        append where ", seed [dict get $run seed]"
                    }
                    set worst "$value at $where"
                }
            }
        }
        if {$worst eq "" && [llength $problems] == 0} {
            lappend problems "nothing to judge"
        }
        if {[llength $problems] > 0 || $worst_margin < 0} {
            incr failed
            set verdict fail
        } else {
            set verdict pass
        }
        lappend rows [list $name $verdict [join [concat [list "worst $worst"] $problems] "; "]]
    }
    if {[llength $rows] == 0} {
        nr::mixed::fail "no binding row names the benches that ran ([join $benches {, }])"
    }
    return [list $rows $failed]
}

if {[info exists argv0] && [file tail $argv0] eq "mixed_sim.tcl"} {
    set command [lindex $argv 0]
    if {$command eq "run" && [llength $argv] in {5 6}} {
        lassign $argv - out deck array corner seed
        if {$seed eq ""} {
            set seed 0
        }
        if {[catch {nr::mixed::run $root $out $deck $array $corner $seed} message]} {
            puts stderr $message
            exit 1
        }
        puts "mixed: [file tail $deck] at $corner[expr {$seed > 0 ? " seed $seed" : ""}], figures in $out/figures.txt"
    } elseif {$command eq "judge" && [llength $argv] >= 3} {
        if {[catch {
            set limits [nr::spice::read_limits [lindex $argv 1]]
            set records [lmap folder [lrange $argv 2 end] {nr::mixed::read_run $folder}]
            nr::mixed::judge $limits $records
        } result]} {
            puts stderr $result
            exit 1
        }
        lassign $result rows failed
        foreach row $rows {
            puts [format "%-10s %-18s %s" [lindex $row 1] [lindex $row 0] [lindex $row 2]]
        }
        puts [expr {$failed ? "MIXED FAIL: $failed rows" : "MIXED PASS"}]
        exit [expr {$failed > 0}]
    } else {
        puts stderr "usage: tclsh tools/mixed_sim.tcl run OUT DECK ARRAY CORNER \[SEED\] | judge LIMITS OUT ..."
        exit 2
    }
}
