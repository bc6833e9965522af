# Merges the parallel MOS fingers of a cell extracted by Magic into one device each
#
#   tclsh tools/merge_extracted.tcl build/extracted/CELL.spice OUT

namespace eval nr::merge {
    # z1 z2 wmin of each model's subcircuit in the kit
    variable kits {
        sg13_lv_nmos {0.34e-6 0.38e-6 0.15e-6}
        sg13_lv_pmos {0.34e-6 0.38e-6 0.15e-6}
        sg13_hv_nmos {0.34e-6 0.38e-6 0.15e-6}
        sg13_hv_pmos {0.34e-6 0.38e-6 0.15e-6}
    }

    # The kit's own junction formulas, used when as is zero
    variable kit_formulas {
        odd {
            as {max(w/ng,wmin)*(z1+((ng-1)/2)*z2)}
            ad {max(w/ng,wmin)*(z1+((ng-1)/2)*z2)}
            ps {2*(max(w/ng,wmin)*((ng-1)/2+1)+z1+(ng-1)/2*z2)}
            pd {2*(max(w/ng,wmin)*((ng-1)/2+1)+z1+(ng-1)/2*z2)}
        }
        even {
            as {max(w/ng,wmin)*(2*z1+max(0,(ng-2)/2)*z2)}
            ad {max(w/ng,wmin)*z2/2*ng}
            ps {2*(max(w/ng,wmin)*(2+max(ng-2,0)/2)+2*z1+max(ng-2,0)/2*z2)}
            pd {(max(w/ng,wmin)+z2)*ng}
        }
    }

    # Outer fringe of the kit's models: cfrw is this over ng, in F for each um
    # of w, times pre_layout where the second entry is 1
    variable fringe {
        sg13_lv_nmos {2e-16 0}
        sg13_lv_pmos {1e-16 0}
        sg13_hv_nmos {1.2e-16 1}
        sg13_hv_pmos {0.0 1}
    }

    variable suffixes {f -15 p -12 n -9 u -6 m -3 k 3 meg 6}
    variable summed {w ng ad as pd ps}
}

proc nr::merge::fail {message} {
    return -code error -errorcode {NINRAMP MERGE} $message
}

# A SPICE number with an optional scale suffix, as a double
proc nr::merge::value {text} {
    variable suffixes
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+))(?:e([-+]?[0-9]+))?([a-z]*)$} \
            $text -> digits exponent suffix]} {
        nr::merge::fail "'$text' is not a number"
    }
    set suffix [string tolower $suffix]
    if {$suffix ne "" && ![dict exists $suffixes $suffix]} {
        nr::merge::fail "'$text' has an unknown suffix '$suffix'"
    }

    # Add the exponents and let Tcl round once, so that 0.13u and 130n are
    # the same double and compare equal.
    if {$exponent eq ""} {
        set exponent 0
    }
    if {$suffix ne ""} {
        incr exponent [dict get $suffixes $suffix]
    }
    return [expr {double("${digits}e$exponent")}]
}

# Areas and perimeters that the kit's subcircuit computes when as is zero
proc nr::merge::kit_areas {model w ng} {
    variable kits
    variable kit_formulas
    lassign [dict get $kits $model] z1 z2 wmin
    set ng [expr {double($ng)}]
    set branch [expr {int($ng) % 2 ? "odd" : "even"}]
    set areas {}
    dict for {name formula} [dict get $kit_formulas $branch] {
        regsub -all {\m(w|ng|wmin|z1|z2)\M} $formula {$\1} formula
        dict set areas $name [expr $formula]
    }
    return $areas
}

# One device line: name, nets, model and parameters by lower-case name
proc nr::merge::device {line number} {
    variable kits
    set fields [regexp -all -inline {\S+} $line]
    set position [lsearch -exact [lmap field $fields {dict exists $kits [string tolower $field]}] 1]
    if {$position < 5} {
        nr::merge::fail "line $number: too few fields for a MOS device: '$line'"
    }
    if {$position > 5} {
        nr::merge::fail "line $number: the model is not the sixth field: '$line'"
    }
    lassign $fields name drain gate source bulk model
    if {![string match -nocase x* $name]} {
        nr::merge::fail "line $number: a MOS device must be a subcircuit call (X): '$line'"
    }

    set values {}
    set others {}
    foreach field [lrange $fields 6 end] {
        if {![regexp {^([^=]+)=(.+)$} $field -> key text]} {
            nr::merge::fail "line $number: parameter '$field' has no value"
        }
        set key [string tolower $key]
        if {$key in {m mult}} {
            nr::merge::fail "line $number: $name has a multiplier $field"
        }
        if {[dict exists $values $key]} {
            nr::merge::fail "line $number: $name gives $key twice"
        }
        if {[catch {nr::merge::value $text} parsed]} {
            nr::merge::fail "line $number: $name: $parsed"
        }
        dict set values $key $parsed
        if {$key ni {w l ng ad as pd ps}} {
            lappend others $key $field
        }
    }

    # Kit defaults for what Magic left out, except the sizes
    foreach key {w l} {
        if {![dict exists $values $key]} {
            nr::merge::fail "line $number: $name has no $key"
        }
    }
    foreach {key default} {ng 1 ad 0 as 0 pd 0 ps 0} {
        if {![dict exists $values $key]} {
            dict set values $key $default
        }
    }
    set ng [dict get $values ng]
    if {$ng < 1 || $ng != round($ng)} {
        nr::merge::fail "line $number: $name has ng=$ng, not a whole number of fingers"
    }
    dict set values ng [expr {int(round($ng))}]

    # The kit's subcircuit ignores ad, pd and ps when as is zero and computes
    # all four itself. Magic writes as=0 on some dummies, so we take the kit's
    # values for those before anything is summed.
    set model [string tolower $model]
    if {[dict get $values as] <= 1e-50} {
        set values [dict merge $values [nr::merge::kit_areas $model [dict get $values w] [dict get $values ng]]]
    }
    return [dict create name $name drain $drain gate $gate source $source bulk $bulk \
        model $model values $values others $others]
}

# Devices that may merge share this key. Fingers of another width stay
# apart as well, because the kit's model sees w/ng as the width of a finger.
proc nr::merge::group_key {scope device} {
    variable summed
    set values [dict get $device values]
    set parameters [list [list finger [format %.6g [expr {[dict get $values w] / [dict get $values ng]}]]]]
    dict for {name number} $values {
        if {$name ni $summed} {
            lappend parameters [list $name $number]
        }
    }
    return [list $scope [dict get $device model] [dict get $device gate] [dict get $device bulk] \
        [lsort [list [dict get $device drain] [dict get $device source]]] [lsort $parameters]]
}

# A length in u or an area in p, as Magic writes them
proc nr::merge::number {number scale unit} {
    if {$number == 0} {
        return 0
    }
    set text [format %.10g [expr {$number / $scale}]]
    if {[string match *e* $text]} {
        return [format %.10g $number]
    }
    return $text$unit
}

proc nr::merge::line {device} {
    set values [dict get $device values]
    set fields [list [dict get $device name] [dict get $device drain] [dict get $device gate] \
        [dict get $device source] [dict get $device bulk] [dict get $device model]]
    foreach {key scale unit} {ad 1e-12 p pd 1e-6 u as 1e-12 p ps 1e-6 u w 1e-6 u l 1e-6 u} {
        lappend fields $key=[nr::merge::number [dict get $values $key] $scale $unit]
    }
    lappend fields ng=[dict get $values ng]
    foreach {key field} [dict get $device others] {
        lappend fields $field
    }
    return [join $fields " "]
}

# Logical lines with their physical line numbers, continuations joined
proc nr::merge::logical_lines {lines} {
    set entries {}
    set last -1
    set number 0
    foreach line $lines {
        incr number
        set trimmed [string trim $line]
        if {[string index $trimmed 0] eq "+"} {
            if {$last < 0} {
                nr::merge::fail "line $number: continuation with no line before it"
            }
            set entry [lindex $entries $last]
            dict append entry text " [string range $trimmed 1 end]"
            dict lappend entry lines $number
            lset entries $last $entry
            continue
        }
        lappend entries [dict create text $trimmed lines [list $number]]
        if {$trimmed ne "" && [string index $trimmed 0] ne "*"} {
            set last [expr {[llength $entries] - 1}]
        }
    }
    return $entries
}

# The merged netlist as a dict of text, devices (before) and merged (after)
proc nr::merge::netlist {text} {
    variable kits
    if {[string trim $text] eq ""} {
        nr::merge::fail "the netlist is empty"
    }
    set lines [split $text \n]
    set entries [nr::merge::logical_lines $lines]

    # Sort the devices into groups, and note the subcircuits
    set scope 0
    set open 0
    set subckts 0
    set groups {}
    set owner {}
    set count 0
    foreach entry $entries {
        set line [dict get $entry text]
        set number [lindex [dict get $entry lines] 0]
        set word [string tolower [lindex [regexp -inline {\S+} $line] 0]]
        if {$word eq ".subckt"} {
            if {$open} {
                nr::merge::fail "line $number: .subckt inside another subcircuit"
            }
            set open 1
            incr subckts
            incr scope
            continue
        }
        if {$word eq ".ends"} {
            if {!$open} {
                nr::merge::fail "line $number: .ends outside a subcircuit"
            }
            set open 0
            incr scope
            continue
        }
        if {$word eq "" || [string match {[*.]*} $word]} continue
        set models [lmap field [regexp -all -inline {\S+} $line] {dict exists $kits [string tolower $field]}]
        if {1 ni $models} continue

        # Dummies group like any other finger and are kept, because their
        # junctions load the net they sit on.
        set device [nr::merge::device $line $number]
        incr count
        set key [nr::merge::group_key $scope $device]
        dict lappend groups $key $device
        foreach physical [dict get $entry lines] {
            dict set owner $physical $key
        }
    }
    if {!$subckts} {
        nr::merge::fail "no .subckt in the netlist"
    }
    if {$open} {
        nr::merge::fail "the last subcircuit has no .ends"
    }

    # One line per group at its first finger, other lines as they were
    set out {}
    set written {}
    set number 0
    foreach line $lines {
        incr number
        if {![dict exists $owner $number]} {
            lappend out $line
            continue
        }
        set key [dict get $owner $number]
        if {[dict exists $written $key]} continue
        dict set written $key 1
        set group [dict get $groups $key]
        set merged [nr::merge::sum $group]
        lappend out [nr::merge::line $merged]
        lappend out {*}[nr::merge::fringe_lines $group $merged]
    }
    return [dict create text [join $out \n] devices $count merged [dict size $groups]]
}

# The kit divides the outer fringe capacitance (cfrw) by ng, so a device of
# ng fingers has 1/ng of the gate to drain and gate to source fringe that its
# fingers have apart. We put the difference back as one capacitor on each
# side, so that the merged netlist simulates as the fingers did.
proc nr::merge::fringe_lines {group merged} {
    variable fringe
    if {[llength $group] < 2} {
        return {}
    }
    lassign [dict get $fringe [dict get $merged model]] per_um by_layout
    set apart 0.0
    foreach device $group {
        set values [dict get $device values]
        set scale [expr {$by_layout ? [dict get [dict merge {pre_layout 1} $values] pre_layout] : 1.0}]
        set apart [expr {$apart + $scale * $per_um * [dict get $values w] * 1e6 / [dict get $values ng]}]
    }
    set values [dict get $merged values]
    set scale [expr {$by_layout ? [dict get [dict merge {pre_layout 1} $values] pre_layout] : 1.0}]
    set together [expr {$scale * $per_um * [dict get $values w] * 1e6 / [dict get $values ng]}]
    set lost [expr {$apart - $together}]
    if {$lost <= 0} {
        return {}
    }
    set lines {}
    set gate [dict get $merged gate]
    foreach side {drain source} {
        set net [dict get $merged $side]
        if {$net ne $gate} {
            lappend lines "Cfringe_[dict get $merged name]_[string index $side 0] $gate $net [format %.6g $lost]"
        }
    }
    return $lines
}

# One device from a group: the first finger's name and orientation, summed sizes
proc nr::merge::sum {group} {
    set merged [lindex $group 0]
    set drain [dict get $merged drain]
    set source [dict get $merged source]
    set totals [dict create w 0.0 ng 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
    foreach device $group {
        set values [dict get $device values]

        # A finger turned round has its drain junction on our source
        if {$drain ne $source && [dict get $device drain] eq $source} {
            set values [dict merge $values [dict create \
                ad [dict get $values as] as [dict get $values ad] \
                pd [dict get $values ps] ps [dict get $values pd]]]
        }
        foreach key [dict keys $totals] {
            dict set totals $key [expr {[dict get $totals $key] + [dict get $values $key]}]
        }
    }
    dict set merged values [dict merge [dict get $merged values] $totals]
    return $merged
}

# Reads IN, writes OUT and returns the summary line
proc nr::merge::run {in out} {
    if {[catch {open $in r} handle]} {
        nr::merge::fail "merge: cannot read $in: $handle"
    }
    set status [catch {read $handle} text]
    close $handle
    if {$status} {
        nr::merge::fail "merge: cannot read $in: $text"
    }
    if {[catch {nr::merge::netlist $text} result]} {
        nr::merge::fail "merge: $in: $result"
    }

    set text [dict get $result text]
    if {![string match *\n $text]} {
        append text \n
    }
    if {[catch {open $out w} handle]} {
        nr::merge::fail "merge: cannot write $out: $handle"
    }
    puts -nonewline $handle $text
    close $handle
    return "[file rootname [file tail $in]]: [dict get $result devices] MOS devices merged into [dict get $result merged]"
}

if {[info exists argv0] && [file tail $argv0] eq "merge_extracted.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tools/merge_extracted.tcl IN OUT"
        exit 2
    }
    if {[catch {nr::merge::run {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
    puts $message
}
