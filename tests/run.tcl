# Runs every tests/test_*.tcl and ends with 'N passed, N failed'
#
# A test named in tests/misses is a known miss: it is run and reported, and
# it fails CI only once it starts to pass, so that the list stays true.

set root [file dirname [file dirname [file normalize [info script]]]]
set ::nr_root $root

source $root/layout/lib/nr.tcl
foreach file [lsort [glob -directory $root/layout/lib *.tcl]] {
    if {[file tail $file] ne "nr.tcl"} {
        source $file
    }
}
foreach file [lsort [glob -directory $root/layout/primitives nr_*.tcl]] {
    source $file
}
source $root/checks/centroid.tcl
source $root/sizing/run.tcl
source $root/xschem/draw.tcl

namespace eval nr::test {
    variable passed 0
    variable failed 0
    variable missed 0
    variable misses {}
}

proc nr::test::read_misses {path} {
    set misses {}
    if {![file exists $path]} {
        return $misses
    }
    set handle [open $path r]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match "#*" $line]} continue
        dict set misses [lindex $line 0] [lrange $line 1 end]
    }
    close $handle
    return $misses
}

proc test {name body} {
    upvar 0 nr::test::passed passed nr::test::failed failed nr::test::missed missed
    set known [dict exists $nr::test::misses $name]
    set status [catch {uplevel 1 $body} message]
    if {$status == 0 && !$known} {
        incr passed
    } elseif {$status == 0} {
        incr failed
        puts "FAIL $name: listed in tests/misses but passes now"
    } elseif {$known} {
        incr missed
        puts "MISS $name: $message"
    } else {
        incr failed
        puts "FAIL $name: $message"
    }
}

# The script must raise an error whose message matches the pattern
proc expect_error {pattern script} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error, expected one matching '$pattern'"
    }
    if {![string match -nocase $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
}

# A bench deck of tests/cases with its control block from bench/ written in
# place of its include and its shared pieces pasted in, as the testbench
# generator does; edits are pairs of text in the block and its replacement.
# The test's own Icontrol goes where the generator puts the sizing's: in
# the deck's @ICONTROL@ and as the block's vector icontrol_sized.
proc bench_deck {deck_name block_name icontrol {edits {}}} {
    set deck [case_text tests cases $deck_name]
    set control [file rootname $block_name]
    set block "[nr::schematic::control_text $deck_name $control]\n"
    foreach {old new} $edits {
        if {[string first $old $block] < 0} {
            error "$block_name has no text '[string trim $old]'"
        }
        set block [string map [list $old $new] $block]
    }
    set block [nr::schematic::sized_measurement $deck_name $control $block $icontrol]
    set include "\n.include $block_name\n"
    if {[string first $include $deck] < 0} {
        error "$deck_name does not include $block_name"
    }
    if {[string first @ICONTROL@ $deck] < 0} {
        error "$deck_name has no @ICONTROL@ for the mirror's input"
    }

    # sign-off writes the project's root for $ROOT
    set block [string map [list {$ROOT} $::nr_root] $block]
    return [string map [list $include "\n$block" @ICONTROL@ $icontrol] $deck]
}

# A stand-in of tests/cases without the lines that start with the element
# named by drop
proc stub_text {stub_name {drop ""}} {
    set text [case_text tests cases $stub_name]
    if {$drop eq ""} {
        return $text
    }
    set kept {}
    foreach line [split $text \n] {
        if {![string match "$drop *" $line]} {
            lappend kept $line
        }
    }
    if {[llength $kept] == [llength [split $text \n]]} {
        error "the stand-in has no line $drop"
    }
    return [join $kept \n]
}

# Check, netlist and layout of a refused cell all stop with the same message
proc expect_refused {generator file cell pattern} {
    set params [dict get [nr::read_params $file] $cell]
    expect_error $pattern [list nr::${generator}::check $params]
    expect_error $pattern [list nr::${generator}::netlist $cell $params]
    expect_error $pattern [list nr::${generator}::build $params]
}

# Ports and device lines of a typed subcircuit, after the checks that every
# generator's netlist must pass: its own name, no multiplier, an .ends line
proc subckt_body {text cell} {
    set ports {}
    set devices {}
    set started 0
    set ended 0
    foreach line [split $text \n] {
        if {$line eq "" || [string match "\\**" $line]} continue
        if {[regexp -nocase {(^|\s)m\s*=} $line]} {
            error "multiplier in '$line'"
        }
        if {[regexp {^\.subckt (\S+) (.*)$} $line -> name rest]} {
            expect_equal $cell $name "subcircuit name"
            set ports $rest
            set started 1
        } elseif {$line eq ".ends $cell"} {
            set ended 1
        } elseif {$started && !$ended} {
            lappend devices $line
        } else {
            error "unparsed line '$line'"
        }
    }
    if {!$ended} {
        error "no .ends line"
    }
    return [list $ports $devices]
}

# The Python with the klayout module, as the Makefile takes it
proc python_exe {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        return $::env(PYTHON_EXE)
    }
    return python3
}

# Magic runs a generator as make does, into its own folder under build/tests
proc run_generator {generator cell params_file out} {
    file delete -force $out
    file mkdir $out
    set saved [array get ::env]
    set ::env(NR_GENERATOR) $generator
    set ::env(NR_CELL) $cell
    set ::env(NR_OUT) $out
    set ::env(NR_PARAMS) $params_file
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set status [catch {exec magic -dnull -noconsole -rcfile $rc $::nr_root/layout/build.tcl </dev/null} output]
    foreach name {NR_GENERATOR NR_CELL NR_OUT NR_PARAMS} {
        unset ::env($name)
    }
    array set ::env $saved
    return [list $status $output]
}

# A refused cell stops Magic with the generator's message and leaves no file
proc expect_generator_refuses {generator cell params_file pattern} {
    set out [file join $::nr_root build tests refused_$generator]
    lassign [run_generator $generator $cell $params_file $out] status output
    if {!$status} {
        error "magic ended without an error"
    }
    if {![string match $pattern $output]} {
        error "magic did not give the generator's message: [string range $output end-300 end]"
    }
    set written [glob -nocomplain -directory $out -type f */*]
    if {[llength $written]} {
        error "files were written: $written"
    }
}

proc case_text {args} {
    set handle [open [file join $::nr_root {*}$args] r]
    set text [read $handle]
    close $handle
    return $text
}

# Runs a script once for each key and gives every later caller its result,
# or raises its error again, so that several tests share one simulation
proc once {key script} {
    variable ::nr::test::once
    if {![info exists once] || ![dict exists $once $key]} {
        set status [catch {uplevel 1 $script} result]
        dict set once $key [list $status $result]
    }
    lassign [dict get $once $key] status result
    if {$status} {
        error $result
    }
    return $result
}

# Exit status of one of our scripts and what it printed to either stream
proc script_run {script args} {
    set status [catch {exec tclsh [file join $::nr_root $script] {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "the script did not run: $output"
        }
        set code [lindex $code 2]
    }
    return [list $code $output]
}

proc expect_equal {expected actual {what value}} {
    if {$expected ne $actual} {
        error "$what is '$actual', expected '$expected'"
    }
}

set nr::test::misses [nr::test::read_misses $root/tests/misses]

# tclsh tests/run.tcl [FILE ...] runs only the files named
set files [lsort [glob -directory $root/tests test_*.tcl]]
if {$argc > 0} {
    set files [lmap file $argv {file normalize $file}]
}
foreach file $files {
    if {[catch {source $file} message]} {
        incr nr::test::failed
        puts "FAIL [file tail $file]: could not run: $message"
    }
}

puts "$nr::test::missed listed misses"
puts "$nr::test::passed passed, $nr::test::failed failed"
exit [expr {$nr::test::failed > 0}]
