# Tapered inverter chain: each stage wider than the one before by the taper

namespace eval nr::taper {
    variable required {w taper stages}
    variable ports {A Y VDD VSS}
    variable most_stages 8
    variable most_fingers 64
}

proc nr::taper::defaults {} {
    return {l 0.13 ratio 2.5 max_finger 2}
}

proc nr::taper::require_number {key value min max} {
    if {![string is double -strict $value] || $value < $min || $value > $max} {
        nr::fail "taper: $key must be a number from $min to $max, not '$value'"
    }
}

# Validated parameters, with the fingers of every stage in nm
proc nr::taper::check {params} {
    variable required
    variable most_stages
    variable most_fingers
    upvar 0 ::nr::rule rule
    set p [nr::merge_params taper [nr::taper::defaults] $required $params]
    dict with p {}

    nr::require_integer taper stages $stages 1 $most_stages
    nr::taper::require_number taper $taper 1 8
    nr::taper::require_number ratio $ratio 1 4
    set finger_nm [nr::nm $max_finger]
    set contacted [expr {$rule(cont) + 2 * $rule(cont_diff)}]
    if {$finger_nm % 10 != 0 || $finger_nm < $contacted || $finger_nm > 10000} {
        nr::fail "taper: max_finger = $max_finger um must be on a 10 nm step from [nr::um $contacted] to 10 um"
    }

    # first stage exactly as asked
    set w_nm [nr::nm $w]
    set fingers [expr {max(1, int(ceil($ratio * $w_nm / $finger_nm - 1e-9)))}]
    set l_nm [lindex [nr::check_finger taper $w $l $fingers] 1]

    # Later stages round each finger to 10 nm, so a stage can be off its
    # exact taper by up to 5 nm a finger.
    set sizes {}
    for {set k 0} {$k < $stages} {incr k} {
        set width [expr {$w_nm * pow($taper, $k)}]
        set nf [expr {max(1, int(ceil($ratio * $width / $finger_nm - 1e-9)))}]
        set stage [expr {$k + 1}]
        if {$nf > $most_fingers} {
            nr::fail "taper: stage $stage needs $nf fingers, more than $most_fingers"
        }
        set wf_n [expr {10 * round($width / $nf / 10.0)}]
        set wf_p [expr {10 * round($ratio * $width / $nf / 10.0)}]
        if {$wf_n < $contacted} {
            nr::fail "taper: stage $stage has NMOS fingers of [nr::um $wf_n] um, too narrow for a diffusion contact ([nr::um $contacted] um)"
        }
        lappend sizes [dict create nf $nf wf_n $wf_n wf_p $wf_p]
    }
    dict set p l_nm $l_nm
    dict set p sizes $sizes
    return $p
}

# Stage inputs and outputs: A, Y1, Y2, ..., Y
proc nr::taper::nets {stages} {
    set nets A
    for {set k 1} {$k < $stages} {incr k} {
        lappend nets Y$k
    }
    lappend nets Y
    return $nets
}

proc nr::taper::build {params} {
    set p [nr::taper::check $params]
    return [nr::inverter::build [dict create \
        l [dict get $p l_nm] stages [dict get $p sizes] \
        nets [nr::taper::nets [dict get $p stages]] supply VDD ground VSS]]
}

proc nr::taper::netlist {cell params} {
    variable ports
    set p [nr::taper::check $params]
    set nets [nr::taper::nets [dict get $p stages]]
    set l_nm [dict get $p l_nm]
    set lines {}
    set k 0
    foreach stage [dict get $p sizes] {
        dict with stage {}
        set in [lindex $nets $k]
        set out [lindex $nets [incr k]]
        lappend lines \
            [nr::spice_mos N$k sg13_lv_nmos $out $in VSS VSS [expr {$wf_n * $nf}] $l_nm $nf] \
            [nr::spice_mos P$k sg13_lv_pmos $out $in VDD VDD [expr {$wf_p * $nf}] $l_nm $nf]
    }
    return [nr::spice_subckt $cell $ports $lines]
}

# Logic model for sign-off: an odd chain inverts
proc nr::taper::verilog {cell params} {
    set p [nr::taper::check $params]
    set value [expr {[dict get $p stages] % 2 ? "~A" : "A"}]
    return "module $cell (input A, output Y);\n    assign Y = $value;\nendmodule\n"
}
