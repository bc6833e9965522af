# CPU time of an ngspice run, read by bench/cpu_time.tcl

source $::nr_root/bench/cpu_time.tcl

set cpu_root [file join $::nr_root build tests cpu_time]
file delete -force $cpu_root
file mkdir $cpu_root

# The tree of tests/cases/cpu_proc_tree.txt as a folder of stat files
proc cpu_tree {} {
    set tree [file join $::cpu_root proc]
    file delete -force $tree
    foreach line [split [case_text tests cases cpu_proc_tree.txt] \n] {
        if {$line eq "" || [string match "#*" $line]} continue
        set pid [lindex $line 0]
        file mkdir [file join $tree $pid]
        nr::spice::write_file [file join $tree $pid stat] "[string range $line [string length $pid]+1 end]\n"
    }
    return $tree
}

# utime and stime are fields 14 and 15: 1234 + 56 ticks
test cpu_time_ticks_of_a_stat_line {
    set line "100 (ngspice) S 50 100 77 0 -1 4194304 9000 0 0 0 1234 56 0 0 20 0 1 0 358700"
    expect_equal 1290 [nr::cpu_time::ticks $line] "ticks"
}

# A command name with spaces and parentheses ends at the last ')'
test cpu_time_command_name_with_parentheses {
    set line "50 (make (all)) S 1 50 77 0 -1 4194304 10 0 0 0 7 2 0 0 20 0 1 0 358000"
    expect_equal 9 [nr::cpu_time::ticks $line] "ticks"
    expect_equal {{make (all)} 1} [nr::cpu_time::process $line] "process"
}

test cpu_time_refuses_a_garbled_stat_line {
    expect_error "*not a /proc stat line*" {nr::cpu_time::ticks "ngspice S 50 100"}
    expect_error "*too few fields*" {nr::cpu_time::ticks "100 (ngspice) S 50 100 77"}
    expect_error "*not counts*" {nr::cpu_time::ticks "100 (ngspice) S 50 100 77 0 -1 4194304 9000 0 0 0 12x4 56 0 0"}
    expect_error "*not a /proc stat line*" {nr::cpu_time::process "100 ngspice S 50"}
}

# From tclsh (300) up through sh to ngspice, whose 1290 ticks at 100 Hz are
# 12.9 s, and none from a tree without ngspice above
test cpu_time_walks_up_to_ngspice {
    set tree [cpu_tree]
    if {abs([nr::cpu_time::seconds $tree 300 100] - 12.9) > 1e-9} {
        error "seconds [nr::cpu_time::seconds $tree 300 100], by hand 12.9"
    }
    expect_error "*no ngspice process above*" {nr::cpu_time::seconds $tree 250 100}
    expect_error "*cannot read*" {nr::cpu_time::seconds $tree 999 100}
    expect_error "*not a positive number*" {nr::cpu_time::seconds $tree 300 0}
    expect_error "*not a positive number*" {nr::cpu_time::seconds $tree 300 {}}
}

# Run by tclsh with no ngspice above it, the script prints an error line and fails
test cpu_time_script_outside_ngspice_fails {
    set status [catch {exec tclsh $::nr_root/bench/cpu_time.tcl} output]
    if {!$status || ![string match "Error: cpu_time: no ngspice process above*" $output]} {
        error "status $status, output '$output'"
    }
}

# Second measure: a transient of a few seconds prints cpu_s from its shell
# command, and bash's times reports the CPU of the same ngspice as a child.
# They must agree within 0.05 s and 5%.
test cpu_time_agrees_with_bash_times {
    set folder [file join $::cpu_root run]
    file mkdir $folder
    nr::spice::write_file $folder/deck.sp [join [list \
        "cpu time of a ladder" \
        "V1 a 0 SIN(0 1 1meg)" \
        "R1 a b 1k" "C1 b 0 1n" "R2 b c 1k" "C2 c 0 1n" \
        ".control" \
        "tran 0.1n 150u" \
        "shell tclsh $::nr_root/bench/cpu_time.tcl" \
        ".endc" ".end"] \n]\n
    set here [pwd]
    cd $folder
    set status [catch {exec bash -c {stdbuf -oL ngspice -b deck.sp; times} 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed: [lindex [split $output \n] end]"
    }
    if {![regexp -line {^cpu_s = (\S+)$} $output -> cpu]} {
        error "no cpu_s line in '$output'"
    }
    set lines [split [string trim $output] \n]
    set children [lindex $lines end]
    if {![regexp {^(\d+)m([\d.]+)s (\d+)m([\d.]+)s$} $children -> um us sm ss]} {
        error "no times line for the children: '$children'"
    }
    set by_bash [expr {60 * $um + $us + 60 * $sm + $ss}]
    if {$by_bash < 0.5} {
        error "the run took $by_bash s, too short to compare"
    }
    if {abs($cpu - $by_bash) > 0.05 + 0.05 * $by_bash} {
        error "cpu_s $cpu against $by_bash s from bash"
    }
}
