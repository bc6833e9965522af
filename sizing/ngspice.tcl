# ngspice runs at one locked corner, and the figures they print

namespace eval nr::spice {}

# Corners and spec rows from a locked limits file. Only the [[corner]] and
# [[spec]] tables are read, and every line inside them must be a plain
# key = value pair, so a garbled lock stops the sizing instead of being skipped.
proc nr::spice::read_limits {path} {
    if {![file readable $path]} {
        error "limits: cannot read $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set corners {}
    set specs {}
    set table ""
    set entry {}
    set number 0
    foreach line [concat $lines {{[end]}}] {
        incr number
        set text [string trim [regsub {\s+#.*$} $line ""]]
        if {$text eq "" || [string index $text 0] eq "#"} continue

        if {[string index $text 0] eq "\["} {
            if {$table eq "corner"} {
                lappend corners $entry
            } elseif {$table eq "spec"} {
                lappend specs $entry
            }
            set entry {}
            switch -- $text {
                {[[corner]]} {set table corner}
                {[[spec]]} {set table spec}
                default {set table other}
            }
            continue
        }
        if {$table ni {corner spec}} continue

        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $text -> key value]} {
            error "limits: $path line $number is not key = value: $line"
        }
        dict set entry $key [nr::spice::toml_value $value "$path line $number"]
    }

    if {[llength $corners] == 0} {
        error "limits: $path has no \[\[corner\]\]"
    }
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "limits: a corner in $path has no $key"
            }
        }
    }
    return [dict create corners $corners specs $specs]
}

proc nr::spice::toml_value {text where} {
    if {[regexp {^"([^"]*)"$} $text -> string]} {
        return $string
    }
    if {$text in {true false}} {
        return [expr {$text eq "true"}]
    }
    if {[string is double -strict $text]} {
        return $text
    }
    if {[regexp {^\[(.*)\]$} $text -> items]} {
        set values {}
        foreach item [split $items ,] {
            set item [string trim $item]
            if {$item eq ""} continue
            lappend values [nr::spice::toml_value $item $where]
        }
        return $values
    }
    error "limits: $where has a value that is not a string, number, boolean or list: $text"
}

# The limit of one spec row, by row name and bound (min or max)
proc nr::spice::limit {limits row bound} {
    foreach spec [dict get $limits specs] {
        if {[dict get $spec name] eq $row} {
            if {![dict exists $spec $bound]} {
                error "limits: row $row has no $bound"
            }
            return [dict get $spec $bound]
        }
    }
    error "limits: no row named $row"
}

# Model sections and temperature of one corner, as deck lines
proc nr::spice::corner_lines {corner} {
    set res typ
    set cap typ
    if {[dict exists $corner res]} {set res [dict get $corner res]}
    if {[dict exists $corner cap]} {set cap [dict get $corner cap]}
    return [join [list \
        "* corner [dict get $corner name]" \
        ".lib cornerMOSlv.lib mos_[dict get $corner process]" \
        ".lib cornerRES.lib res_$res" \
        ".lib cornerCAP.lib cap_$cap" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]"] \n]\n
}

# The kit's model paths and compiled models, without the kit's own
# .spiceinit, which needs PDK and PDK_ROOT in the environment
proc nr::spice::init_lines {} {
    set pdk [nr::spice::pdk]
    set models $pdk/libs.tech/ngspice/models
    set osdi $pdk/libs.tech/ngspice/osdi
    set lines [list "set num_threads=1" "setcs sourcepath = ( \$sourcepath $models )"]
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        lappend lines "osdi '$osdi/$model.osdi'"
    }
    return [join $lines \n]\n
}

proc nr::spice::pdk {} {
    set root /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set root $::env(PDK_ROOT)
    }
    set pdk $root/ihp-sg13g2
    if {![file isdirectory $pdk/libs.tech/ngspice/models]} {
        error "ngspice: no ihp-sg13g2 models under $root"
    }
    return $pdk
}

proc nr::spice::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Runs one deck in its own folder and returns the named figures it printed.
# files is a dict of extra file names and contents for the folder.
proc nr::spice::run {folder deck_path files names} {
    file mkdir $folder
    nr::spice::write_file $folder/.spiceinit [nr::spice::init_lines]
    dict for {name text} $files {
        nr::spice::write_file $folder/$name $text
    }
    file copy -force $deck_path $folder/deck.sp

    if {[auto_execok ngspice] eq ""} {
        error "ngspice: not found on PATH"
    }
    if {[auto_execok stdbuf] eq ""} {
        error "ngspice: stdbuf, which runs it line-buffered, not found on PATH"
    }
    # stderr goes to its own file and is appended after stdout. Merged, the
    # unbuffered notes of ngspice can land inside a printed figure once the
    # buffered stdout passes a few kilobytes.
    set here [pwd]
    cd $folder
    file delete ngspice.stderr
    # stdout line-buffered, as sign-off runs it, so that a line printed by a
    # shell command lands between two of ngspice's lines
    set status [catch {exec env OMP_NUM_THREADS=1 stdbuf -oL ngspice -b deck.sp 2>ngspice.stderr} output]
    cd $here
    if {[file exists $folder/ngspice.stderr]} {
        set handle [open $folder/ngspice.stderr r]
        set messages [string trimright [read $handle]]
        close $handle
        file delete $folder/ngspice.stderr
        if {$messages ne ""} {
            set output "$output\n$messages"
        }
    }
    nr::spice::write_file $folder/ngspice.log $output
    if {$status} {
        error "ngspice: [file tail $deck_path] failed in $folder: [lindex [split $output \n] end]"
    }
    return [nr::spice::figures $output $names "$folder/ngspice.log"]
}

# The figures printed as 'name = number'. Every name asked for must appear
# exactly once with a finite value, and no line may report an error (a
# figure such as error_pct is not one). A singular first step that gmin
# stepping mends is normal; once the stepping fails, ngspice falls back to a
# transient op, which can settle on nonsense.
# A number that is neither nan nor inf, both of which Tcl's own test for a
# double takes
proc nr::spice::finite {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {abs($value) < Inf}} below] && $below}]
}

proc nr::spice::figures {output names where} {
    set figures {}
    foreach line [split $output \n] {
        set text [string trim $line]
        if {[regexp -nocase {^error(?!_)|\serror:|aborted|not available|invalid|no such vector|stepping failed|transient op started|timestep too small|no convergence|could not be loaded} $text]} {
            error "ngspice: $where reports: $text"
        }
        if {![regexp {^([a-z][a-z0-9_]*) = (\S+)$} $text -> name value]} continue
        if {[dict exists $figures $name]} {
            error "ngspice: $where prints $name twice"
        }
        if {![nr::spice::finite $value]} {
            error "ngspice: $where prints $name = $value, which is not a finite number"
        }
        dict set figures $name [expr {double($value)}]
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "ngspice: $where does not print $name"
        }
    }
    return $figures
}
