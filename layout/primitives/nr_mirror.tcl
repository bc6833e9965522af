# Interdigitated PMOS current mirror, 1:1 or 1:2, with dummies

namespace eval nr::mirror {
    variable required {w l nf ratio}
    variable ports {IN OUT VDD VSS}
}

proc nr::mirror::defaults {} {
    return {dummies 1}
}

proc nr::mirror::check {params} {
    variable required
    set p [nr::merge_params mirror [nr::mirror::defaults] $required $params]
    dict with p {}

    nr::require_integer mirror nf $nf 2 64
    nr::require_integer mirror dummies $dummies 1 4
    if {$ratio ni {1 2}} {
        nr::fail "mirror: ratio must be 1 or 2, not '$ratio'"
    }
    if {$nf % 2 != 0} {
        nr::fail "mirror: nf = $nf is odd, but every unit holds two fingers around its drain"
    }
    if {$nf % 4 != 0} {
        nr::fail "mirror: nf = $nf must be a multiple of 4, so that the reference units split evenly about the centre"
    }
    lassign [nr::check_finger mirror $w $l $nf] wf l_nm
    dict set p wf $wf
    dict set p l_nm $l_nm
    return $p
}

# Reference units are A, output units B; each half of the row mirrors the other
proc nr::mirror::row_pattern {p} {
    set halves [expr {[dict get $p nf] / 4}]
    if {[dict get $p ratio] == 1} {
        return [string repeat ABBA $halves]
    }
    return [string repeat BABBAB $halves]
}

proc nr::mirror::spec {p} {
    return [dict create \
        type pmos wf [dict get $p wf] l [dict get $p l_nm] \
        rows [list [nr::mirror::row_pattern $p]] dummies [dict get $p dummies] \
        units {A {drain IN gate IN side top} B {drain OUT gate IN side top}} \
        source VDD tracks {IN VDD OUT} well VDD substrate VSS \
        spines {left {IN} right {OUT}}]
}

proc nr::mirror::build {params} {
    return [nr::array::build [nr::mirror::spec [nr::mirror::check $params]]]
}

proc nr::mirror::netlist {cell params} {
    variable ports
    set p [nr::mirror::check $params]
    dict with p {}
    set dummy_fingers [expr {2 * $dummies}]
    set lines [list \
        [nr::spice_mos A sg13_lv_pmos IN IN VDD VDD [expr {$wf * $nf}] $l_nm $nf] \
        [nr::spice_mos B sg13_lv_pmos OUT IN VDD VDD [expr {$wf * $nf * $ratio}] $l_nm [expr {$nf * $ratio}]] \
        [nr::spice_mos D sg13_lv_pmos VDD VDD VDD VDD [expr {$wf * $dummy_fingers}] $l_nm $dummy_fingers]]
    return [nr::spice_subckt $cell $ports $lines]
}
