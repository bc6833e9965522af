# CPU time of the ngspice run that calls this script through its shell
# command, printed as cpu_s = SECONDS
#
# ngspice 45's rusage reports elapsed time only, so the user and system
# time of the ngspice process are read from /proc instead. A run that
# cannot be read prints an error line, which voids the run.

namespace eval nr::cpu_time {}

# utime + stime in clock ticks, from the text of /proc/PID/stat
proc nr::cpu_time::ticks {stat} {
    set close [string last ")" $stat]
    if {$close < 0 || ![regexp {^\d+ \(} $stat]} {
        error "not a /proc stat line: [string range $stat 0 40]"
    }
    set fields [string range $stat [expr {$close + 2}] end]
    if {[catch {llength $fields} count] || $count < 13} {
        error "a stat line with too few fields"
    }
    set user [lindex $fields 11]
    set system [lindex $fields 12]
    if {![string is digit -strict $user] || ![string is digit -strict $system]} {
        error "user and system ticks are not counts: '$user' '$system'"
    }
    return [expr {$user + $system}]
}

# command name and parent of a process, from its stat line
proc nr::cpu_time::process {stat} {
    if {![regexp {^(\d+) \((.*)\) \S+ (\d+) } $stat -> pid name parent]} {
        error "not a /proc stat line: [string range $stat 0 40]"
    }
    return [list $name $parent]
}

proc nr::cpu_time::read_stat {root pid} {
    set path [file join $root $pid stat]
    if {[catch {open $path r} handle]} {
        error "cannot read $path"
    }
    set stat [string trim [read $handle]]
    close $handle
    return $stat
}

# The stat line of the nearest ngspice above the process pid
proc nr::cpu_time::ngspice_stat {root pid} {
    for {set level 0} {$level < 8} {incr level} {
        set stat [read_stat $root $pid]
        lassign [process $stat] name parent
        if {$name eq "ngspice"} {
            return $stat
        }
        if {$parent <= 1} break
        set pid $parent
    }
    error "no ngspice process above this one"
}

proc nr::cpu_time::seconds {root pid hertz} {
    if {![string is double -strict $hertz] || $hertz <= 0} {
        error "clock ticks per second '$hertz' is not a positive number"
    }
    return [expr {[ticks [ngspice_stat $root $pid]] / double($hertz)}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set hertz [string trim [exec getconf CLK_TCK]]
        set seconds [nr::cpu_time::seconds /proc [pid] $hertz]
    } message]} {
        puts "Error: cpu_time: $message"
        exit 1
    }
    puts [format "cpu_s = %.2f" $seconds]
}
