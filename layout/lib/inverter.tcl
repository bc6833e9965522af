# Chains of CMOS inverter stages, NMOS below and PMOS above on shared poly fingers

namespace eval nr::inverter {
    variable sd_width 420
    variable sd_end 360
    variable column_width 260
    # the well edge runs through the middle of the gap (NW.c, NW.d 0.31 um)
    variable gap 700
    variable line_height 260
    variable pad_width 300
    variable stage_space 400
    variable rail_clear 400
    variable tap_width 500
    variable stub 400
    # n-well beyond the n+ strip and the diffusion (NW.e 0.24, NW.c 0.31 um),
    # p+ ring beyond the well (0.24 um)
    variable well_margin 300
    variable well_side 500
    variable sub_gap 300
}

# Gate and column positions of every stage, first diffusion at x = 0
proc nr::inverter::frame {spec} {
    variable sd_width
    variable sd_end
    variable stage_space

    set l [dict get $spec l]
    set frames {}
    set x0 0
    foreach stage [dict get $spec stages] {
        lassign [nr::finger_row $x0 [dict get $stage nf] $l $sd_width $sd_end] gate_x column_x x1
        lappend frames [dict merge $stage [dict create x0 $x0 x1 $x1 gate_x $gate_x column_x $column_x]]
        set x0 [expr {$x1 + $stage_space}]
    }
    return $frames
}

# Every shape and pin of a chain of inverter stages
proc nr::inverter::build {spec} {
    variable column_width
    variable gap
    variable line_height
    variable pad_width
    variable rail_clear
    variable tap_width
    variable stub
    variable well_margin
    variable well_side
    variable sub_gap
    upvar 0 ::nr::rule rule

    set l [dict get $spec l]
    set nets [dict get $spec nets]
    set stages [nr::inverter::frame $spec]
    if {[llength $nets] != [llength $stages] + 1} {
        nr::fail "inverter: [llength $stages] stages need [expr {[llength $stages] + 1}] nets, not [llength $nets]"
    }

    # y = 0 is the middle of the gap, where the signal line runs
    set n_top [expr {-$gap / 2}]
    set p_bottom [expr {$gap / 2}]
    set n_most [tcl::mathfunc::max {*}[lmap stage $stages {dict get $stage wf_n}]]
    set p_most [tcl::mathfunc::max {*}[lmap stage $stages {dict get $stage wf_p}]]
    set ring_y0 [expr {$n_top - $n_most - $rail_clear}]
    set strip_y0 [expr {$p_bottom + $p_most + $rail_clear}]
    set strip_y1 [expr {$strip_y0 + $tap_width}]

    set half_column [expr {$column_width / 2}]
    set half_line [expr {$line_height / 2}]
    set half_pad [expr {$pad_width / 2}]
    set half_cont [expr {$rule(cont) / 2}]
    set shapes {}

    set index 0
    foreach stage $stages {
        set wf_n [dict get $stage wf_n]
        set wf_p [dict get $stage wf_p]
        set n_bottom [expr {$n_top - $wf_n}]
        set p_top [expr {$p_bottom + $wf_p}]
        set column_x [dict get $stage column_x]

        # diffusion and fingers
        lappend shapes [nr::rect ndiff [dict get $stage x0] $n_bottom [dict get $stage x1] $n_top]
        lappend shapes [nr::rect pdiff [dict get $stage x0] $p_bottom [dict get $stage x1] $p_top]
        foreach x [dict get $stage gate_x] {
            lappend shapes [nr::rect poly $x [expr {$n_bottom - $rule(poly_ext)}] [expr {$x + $l}] [expr {$p_top + $rule(poly_ext)}]]
        }

        # gate strap and contact over the first source column, which stops short of the gap
        set pad_x [lindex $column_x 0]
        set last_gate [expr {[lindex [dict get $stage gate_x] end] + $l}]
        lappend shapes [nr::rect poly [expr {$pad_x - $half_pad}] [expr {-$half_pad}] $last_gate $half_pad]
        lappend shapes [nr::rect pc [expr {$pad_x - $half_cont}] [expr {-$half_cont}] [expr {$pad_x + $half_cont}] $half_cont]
        set pad_x0 [expr {$pad_x - $half_pad}]
        if {$index == 0} {
            set pad_x0 [expr {$pad_x0 - $stub}]
        }
        lappend shapes [nr::rect m1 $pad_x0 [expr {-$half_line}] [expr {$pad_x + $half_pad}] $half_line]
        if {$index == 0} {
            set input_pin [list [lindex $nets 0] m1 $pad_x0 [expr {-$half_line}] [expr {$pad_x + $half_pad}] $half_line]
        }

        # source columns to the rails, drain columns across the gap
        set i 0
        foreach x $column_x {
            set cx0 [expr {$x - $half_column}]
            set cx1 [expr {$x + $half_column}]
            lappend shapes [nr::rect ndc [expr {$x - $half_cont}] [expr {$n_bottom + $rule(cont_diff)}] \
                                [expr {$x + $half_cont}] [expr {$n_top - $rule(cont_diff)}]]
            lappend shapes [nr::rect pdc [expr {$x - $half_cont}] [expr {$p_bottom + $rule(cont_diff)}] \
                                [expr {$x + $half_cont}] [expr {$p_top - $rule(cont_diff)}]]
            if {$i % 2 == 0} {
                lappend shapes [nr::rect m1 $cx0 [expr {$ring_y0 - $tap_width / 2}] $cx1 [expr {$n_top - 20}]]
                lappend shapes [nr::rect m1 $cx0 [expr {$p_bottom + 20}] $cx1 [expr {$strip_y0 + $tap_width / 2}]]
            } else {
                lappend shapes [nr::rect m1 $cx0 [expr {$n_bottom + 20}] $cx1 [expr {$p_top - 20}]]
            }
            incr i
        }
        incr index
    }

    # output lines: each from a stage's first drain to the next gate contact
    set x_end [dict get [lindex $stages end] x1]
    set index 0
    foreach stage $stages {
        set line_x0 [expr {[lindex [dict get $stage column_x] 1] - $half_column}]
        if {$index + 1 < [llength $stages]} {
            set line_x1 [expr {[lindex [dict get [lindex $stages [expr {$index + 1}]] column_x] 0] + $half_pad}]
        } else {
            set line_x1 [expr {$x_end + $stub}]
            set output_pin [list [lindex $nets end] m1 $x_end [expr {-$half_line}] $line_x1 $half_line]
        }
        lappend shapes [nr::rect m1 $line_x0 [expr {-$half_line}] $line_x1 $half_line]
        incr index
    }

    # n-well with its n+ strip, p+ ring around everything
    set well_x0 [expr {-$well_side}]
    set well_x1 [expr {$x_end + $well_side}]
    set well_y1 [expr {$strip_y1 + $well_margin}]
    lappend shapes [nr::rect nwell $well_x0 0 $well_x1 $well_y1]
    set strip_x0 [expr {$well_x0 + $well_margin}]
    set strip_x1 [expr {$well_x1 - $well_margin}]
    lappend shapes [nr::rect nsd $strip_x0 $strip_y0 $strip_x1 $strip_y1]
    lappend shapes [nr::rect nsc [expr {$strip_x0 + $rule(cont_diff)}] [expr {$strip_y0 + $rule(cont_diff)}] \
                        [expr {$strip_x1 - $rule(cont_diff)}] [expr {$strip_y1 - $rule(cont_diff)}]]
    lappend shapes [nr::rect m1 $strip_x0 $strip_y0 $strip_x1 $strip_y1]

    set ring_x0 [expr {$well_x0 - $sub_gap}]
    set ring_x1 [expr {$well_x1 + $sub_gap}]
    set ring_y1 [expr {$well_y1 + $sub_gap}]
    lappend shapes {*}[nr::tap_ring ptap $ring_x0 $ring_y0 $ring_x1 $ring_y1 $tap_width]
    set rings [list [list ptap [dict get $spec ground] $ring_x0 $ring_y0 $ring_x1 $ring_y1 $tap_width]]

    set pins [list $input_pin $output_pin \
        [list [dict get $spec supply] m1 $strip_x0 $strip_y0 $strip_x1 $strip_y1] \
        [list [dict get $spec ground] m1 [expr {$ring_x0 - $tap_width}] [expr {$ring_y0 - $tap_width}] \
             [expr {$ring_x1 + $tap_width}] $ring_y0]]

    # the cell's lower left corner goes to the origin
    set dx [expr {$tap_width - $ring_x0}]
    set dy [expr {$tap_width - $ring_y0}]
    return [nr::move_geometry [dict create shapes $shapes pins $pins rings $rings] $dx $dy]
}
