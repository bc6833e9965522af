# Common-centroid PMOS differential pair with dummies

namespace eval nr::pair {
    variable required {w l nf}
    variable ports {DA DB GA GB S VDD VSS}
}

proc nr::pair::defaults {} {
    return {pattern ABBA rows 1 dummies 1}
}

# Validated parameters, with finger width and length in nm
proc nr::pair::check {params} {
    variable required
    set p [nr::merge_params pair [nr::pair::defaults] $required $params]
    dict with p {}

    nr::require_integer pair nf $nf 2 64
    nr::require_integer pair rows $rows 1 8
    nr::require_integer pair dummies $dummies 1 4
    if {$pattern ni {ABBA ABAB}} {
        nr::fail "pair: unknown pattern '$pattern' (ABBA or ABAB)"
    }
    if {$nf % 2 != 0} {
        nr::fail "pair: nf = $nf is odd, but every unit holds two fingers around its drain"
    }
    set units [expr {$nf / 2}]
    if {$units % $rows != 0} {
        nr::fail "pair: $units units per device do not fill $rows rows evenly"
    }
    set per_row [expr {$units / $rows}]
    if {$pattern eq "ABBA" && $per_row % 2 != 0} {
        nr::fail "pair: pattern ABBA needs an even number of units per device in each row, so nf = $nf must be a multiple of [expr {4 * $rows}]"
    }
    if {$pattern eq "ABAB" && $rows % 2 != 0} {
        nr::fail "pair: pattern ABAB is common-centroid only over an even number of rows"
    }
    lassign [nr::check_finger pair $w $l $nf] wf l_nm
    dict set p wf $wf
    dict set p l_nm $l_nm
    dict set p per_row $per_row
    return $p
}

proc nr::pair::row_patterns {p} {
    set per_row [dict get $p per_row]
    set patterns {}
    for {set r 0} {$r < [dict get $p rows]} {incr r} {
        if {[dict get $p pattern] eq "ABBA"} {
            set row [string repeat ABBA [expr {$per_row / 2}]]
        } else {
            set row [string repeat AB $per_row]
        }
        if {$r % 2} {
            set row [string map {A B B A} $row]
        }
        lappend patterns $row
    }
    return $patterns
}

proc nr::pair::spec {p} {
    return [dict create \
        type pmos wf [dict get $p wf] l [dict get $p l_nm] \
        rows [nr::pair::row_patterns $p] dummies [dict get $p dummies] \
        units {A {drain DA gate GA side top} B {drain DB gate GB side bottom}} \
        source S tracks {DA S DB} well VDD substrate VSS \
        spines {left {DA GA S} right {DB GB}}]
}

proc nr::pair::build {params} {
    return [nr::array::build [nr::pair::spec [nr::pair::check $params]]]
}

proc nr::pair::netlist {cell params} {
    variable ports
    set p [nr::pair::check $params]
    dict with p {}
    set width [expr {$wf * $nf}]
    set dummy_fingers [expr {2 * $dummies * $rows}]
    set lines [list \
        [nr::spice_mos A sg13_lv_pmos DA GA S VDD $width $l_nm $nf] \
        [nr::spice_mos B sg13_lv_pmos DB GB S VDD $width $l_nm $nf] \
        [nr::spice_mos D sg13_lv_pmos S S S VDD [expr {$wf * $dummy_fingers}] $l_nm $dummy_fingers]]
    return [nr::spice_subckt $cell $ports $lines]
}
