# Tapered inverter chain: parameter checks, netlists, Verilog models and layout

set taper_cases $::nr_root/tests/cases
set taper_cells [nr::read_params $::nr_root/layout/primitives/nr_taper.params]

# Check, netlist, Verilog and layout of a refused cell all stop with the same message
proc taper_refused {file cell pattern} {
    expect_refused taper $file $cell $pattern
    expect_error $pattern [list nr::taper::verilog $cell [dict get [nr::read_params $file] $cell]]
}

foreach {cell pattern} {
    nr_taper_low_taper    "*taper must be a number from 1 to 8, not '0.99'*"
    nr_taper_high_taper   "*taper must be a number from 1 to 8, not '8.01'*"
    nr_taper_text_taper   "*taper must be a number from 1 to 8, not 'two'*"
    nr_taper_no_stage     "*stages must be an integer from 1 to 8, not '0'*"
    nr_taper_many_stages  "*stages must be an integer from 1 to 8, not '9'*"
    nr_taper_half_stage   "*stages must be an integer from 1 to 8, not '2.5'*"
    nr_taper_narrow_w     "*finger width 0.140 um is under the kit's minimum W of 0.150 um*"
    nr_taper_uncontacted  "*finger width 0.290 um is too narrow for a diffusion contact*"
    nr_taper_w_step       "*W = 0.305 um does not split into 1 fingers on a 10 nm step*"
    nr_taper_w_off_grid   "*0.3025 um is off the 5 nm grid*"
    nr_taper_short_l      "*L = 0.125 um is under the kit's minimum of 0.130 um*"
    nr_taper_l_off_grid   "*0.1325 um is off the 5 nm grid*"
    nr_taper_low_ratio    "*ratio must be a number from 1 to 4, not '0.99'*"
    nr_taper_high_ratio   "*ratio must be a number from 1 to 4, not '4.01'*"
    nr_taper_small_finger "*max_finger = 0.29 um must be on a 10 nm step from 0.300 to 10 um*"
    nr_taper_large_finger "*max_finger = 10.01 um must be on a 10 nm step*"
    nr_taper_finger_step  "*max_finger = 1.005 um must be on a 10 nm step*"
    nr_taper_many_fingers "*stage 4 needs 65 fingers, more than 64*"
    nr_taper_thin_stage   "*stage 2 has NMOS fingers of 0.290 um, too narrow for a diffusion contact*"
    nr_taper_no_w         "*missing parameter 'w'*"
    nr_taper_no_taper     "*missing parameter 'taper'*"
    nr_taper_no_stages    "*missing parameter 'stages'*"
    nr_taper_unknown_key  "*unknown parameter 'nf'*"
} {
    test refuse_$cell [list taper_refused $taper_cases/bad_taper.params $cell $pattern]
}

# Just inside each limit
foreach cell [dict keys [nr::read_params $taper_cases/edge_taper.params]] {
    test accept_$cell [list apply {{file cell} {
        set params [dict get [nr::read_params $file] $cell]
        set stages [dict get $params stages]
        set geometry [nr::taper::build $params]
        set pins [lmap pin [dict get $geometry pins] {lindex $pin 0}]
        expect_equal {A Y VDD VSS} $pins "pins of $cell"
        set devices [regexp -all -line {^X} [nr::taper::netlist $cell $params]]
        expect_equal [expr {2 * $stages}] $devices "device count of $cell"
    }} $taper_cases/edge_taper.params $cell]
}

test taper_most_fingers_stage {
    set p [nr::taper::check [dict get [nr::read_params $taper_cases/edge_taper.params] nr_taper_most_fingers]]
    expect_equal 64 [dict get [lindex [dict get $p sizes] end] nf] "fingers of the last stage"
}

# Devices of a taper netlist as {name d g s b model w l ng}, w and l in um
proc taper_parse_netlist {text cell} {
    lassign [subckt_body $text $cell] ports lines
    set devices {}
    foreach line $lines {
        if {![regexp {^(X\S+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos) w=([0-9.]+)u l=([0-9.]+)u ng=([0-9]+)$} \
                  $line -> name d g s b model w l ng]} {
            error "unparsed line '$line'"
        }
        lappend devices [list $name $d $g $s $b $model [expr {$w + 0}] [expr {$l + 0}] $ng]
    }
    return [list $ports $devices]
}

# Expected devices of the library: name drain gate source bulk model w l ng
set taper_expected {
    nr_taper_s {
        {XN1 Y1 A VSS VSS sg13_lv_nmos 0.3 0.13 1} {XP1 Y1 A VDD VDD sg13_lv_pmos 0.75 0.13 1}
        {XN2 Y Y1 VSS VSS sg13_lv_nmos 0.3 0.13 1} {XP2 Y Y1 VDD VDD sg13_lv_pmos 0.75 0.13 1}}
    nr_taper_switch {
        {XN1 Y A VSS VSS sg13_lv_nmos 0.4 0.13 1} {XP1 Y A VDD VDD sg13_lv_pmos 1.0 0.13 1}}
    nr_taper_output {
        {XN1 Y1 A VSS VSS sg13_lv_nmos 0.3 0.13 1} {XP1 Y1 A VDD VDD sg13_lv_pmos 0.75 0.13 1}
        {XN2 Y2 Y1 VSS VSS sg13_lv_nmos 0.82 0.13 2} {XP2 Y2 Y1 VDD VDD sg13_lv_pmos 2.04 0.13 2}
        {XN3 Y3 Y2 VSS VSS sg13_lv_nmos 2.19 0.13 3} {XP3 Y3 Y2 VDD VDD sg13_lv_pmos 5.52 0.13 3}
        {XN4 Y Y3 VSS VSS sg13_lv_nmos 6.0 0.13 8} {XP4 Y Y3 VDD VDD sg13_lv_pmos 14.96 0.13 8}}
}

test taper_library_cells {
    expect_equal [dict keys $taper_expected] [dict keys $taper_cells] "taper cells"
}

dict for {cell want} $taper_expected {
    test netlist_$cell [list apply {{cell want cells} {
        lassign [taper_parse_netlist [nr::taper::netlist $cell [dict get $cells $cell]] $cell] ports devices
        expect_equal {A Y VDD VSS} $ports "ports of $cell"
        expect_equal [llength $want] [llength $devices] "device count of $cell"
        foreach device $devices wanted $want {
            foreach field {name drain gate source bulk model} index {0 1 2 3 4 5} {
                expect_equal [lindex $wanted $index] [lindex $device $index] "$field of [lindex $device 0]"
            }
            foreach field {w l} index {6 7} {
                if {abs([lindex $wanted $index] - [lindex $device $index]) > 1e-9} {
                    error "$field of [lindex $device 0] is [lindex $device $index] um, expected [lindex $wanted $index] um"
                }
            }
            expect_equal [lindex $wanted 8] [lindex $device 8] "ng of [lindex $device 0]"
        }
    }} $cell $want $taper_cells]
}

# The output driver's last stage is the plan's NMOS 6 um and PMOS 15 um, within 2%
test taper_output_last_stage {
    set p [nr::taper::check [dict get $taper_cells nr_taper_output]]
    set last [lindex [dict get $p sizes] end]
    set wn [expr {[dict get $last wf_n] * [dict get $last nf] / 1000.0}]
    set wp [expr {[dict get $last wf_p] * [dict get $last nf] / 1000.0}]
    if {abs($wn / 6.0 - 1) > 0.02 || abs($wp / 15.0 - 1) > 0.02} {
        error "last stage is $wn/$wp um"
    }
}

test taper_parser_refuses_unknown_model {
    expect_error "*unparsed line*" {
        taper_parse_netlist ".subckt c A\nXN1 Y A 0 0 sg13_hv_nmos w=1.000u l=0.450u ng=1\n.ends c\n" c
    }
}

# The committed Verilog models are the generator's, and odd chains invert
dict for {cell params} $taper_cells {
    test verilog_$cell [list apply {{cell params} {
        set expected [nr::taper::verilog $cell $params]
        set committed [case_text layout primitives $cell.v]
        expect_equal $expected $committed "layout/primitives/$cell.v"
        set inverts [expr {[dict get $params stages] % 2}]
        set found [regexp {assign Y = ~A;} $committed]
        expect_equal $inverts $found "inversion in the model of $cell"
    }} $cell $params]
}

# Layout: every stage has its gate contact, pins lie on first metal inside the cell
dict for {cell params} $taper_cells {
    test layout_$cell [list apply {{cell params} {
        set geometry [nr::taper::build $params]
        set shapes [dict get $geometry shapes]
        lassign [nr::bbox $shapes] x0 y0 x1 y1
        expect_equal {0 0} [list $x0 $y0] "lower left corner of $cell"
        set contacts [llength [lsearch -all -index 0 $shapes pc]]
        expect_equal [dict get $params stages] $contacts "gate contacts of $cell"
        foreach pin [dict get $geometry pins] {
            lassign $pin name layer px0 py0 px1 py1
            expect_equal m1 $layer "layer of pin $name"
            if {$px0 < $x0 || $py0 < $y0 || $px1 > $x1 || $py1 > $y1} {
                error "pin $name lies outside the cell"
            }
        }
    }} $cell $params]
}

# Missing and garbled inputs
test taper_missing_params {
    expect_error "*cannot read parameter file*" {nr::read_params $taper_cases/no_such_taper.params}
}
test taper_garbled_params {
    expect_error "*is not a list of cell names*" {nr::read_params $taper_cases/garbled_taper.params}
}

# A refused cell leaves no file behind when Magic runs the generator
test taper_magic_writes_nothing {
    expect_generator_refuses taper nr_taper_low_taper $taper_cases/bad_taper.params \
        "*taper must be a number from 1 to 8*"
}

# The characterisation deck: title line first, fed from {vdd}, every library cell in it
test taper_bench_deck {
    set deck [case_text bench primitives_taper.sp]
    set title [lindex [split $deck \n] 0]
    if {$title eq "" || [string match {[*.]*} $title]} {
        error "the first line '$title' is no title"
    }
    if {[string first "\{vdd\}" $deck] < 0} {
        error "the deck is not fed from {vdd}"
    }
    foreach cell [dict keys $taper_cells] {
        if {![regexp -line "^X\\S+ .* $cell\$" $deck]} {
            error "the deck has no instance of $cell"
        }
    }
}
