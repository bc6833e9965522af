# rppd divider generator: refusals, limits, netlists and layout

set divider_cases $::nr_root/tests/cases
set divider_library [nr::read_params $::nr_root/layout/primitives/nr_divider.params]

# Units of a divider netlist as {name plus minus body w l}, w and l in um
proc divider_parse {text cell} {
    lassign [subckt_body $text $cell] ports lines
    set devices {}
    foreach line $lines {
        if {![regexp {^(X\S+) (\S+) (\S+) (\S+) rppd w=([0-9.]+)u l=([0-9.]+)u b=0$} \
                  $line -> name plus minus body w l]} {
            error "unparsed line '$line'"
        }
        lappend devices [list $name $plus $minus $body [expr {$w + 0}] [expr {$l + 0}]]
    }
    return [list $ports $devices]
}

# The string as it should be: unit k from the net k - 1 units above LO to
# the net k units above it, then the dummies on VSS
proc divider_expected {units taps dummies} {
    set names {}
    for {set k 0} {$k <= $units} {incr k} {
        if {$k == 0} {
            lappend names LO
        } elseif {$k == $units} {
            lappend names HI
        } elseif {$k in $taps} {
            lappend names T$k
        } else {
            lappend names N$k
        }
    }
    set devices {}
    for {set k 1} {$k <= $units} {incr k} {
        lappend devices [list XR$k [lindex $names $k] [lindex $names [expr {$k - 1}]] VSS]
    }
    for {set d 1} {$d <= 2 * $dummies} {incr d} {
        lappend devices [list XD$d VSS VSS VSS]
    }
    return $devices
}

proc divider_check_netlist {cell params ports units taps dummies w l} {
    lassign [divider_parse [nr::divider::netlist $cell $params] $cell] found devices
    expect_equal $ports $found "ports of $cell"
    expect_equal [expr {$units + 2 * $dummies}] [llength $devices] "device count of $cell"
    foreach device $devices wanted [divider_expected $units $taps $dummies] {
        expect_equal $wanted [lrange $device 0 3] "terminals of [lindex $device 0]"
        if {abs([lindex $device 4] - $w) > 1e-9 || abs([lindex $device 5] - $l) > 1e-9} {
            error "[lindex $device 0] is [lindex $device 4] x [lindex $device 5] um, expected $w x $l um"
        }
    }
}

# Refusals, one fault each
foreach {cell pattern} {
    nr_divider_narrow           "*W = 0.495 um is under the kit's rppd minimum of 0.500 um*"
    nr_divider_wide             "*W = 10.01 um is over the 10.000 um*"
    nr_divider_odd_step         "*W = 0.505 um is not on a 10 nm step*"
    nr_divider_short            "*L = 0.495 um is under the kit's rppd minimum of 0.500 um*"
    nr_divider_long             "*L = 100.005 um is over the 100.000 um*"
    nr_divider_off_grid         "*15.4025 um is off the 5 nm grid*"
    nr_divider_text_w           "*'half' is not a number*"
    nr_divider_tap_zero         "*tap 0 is outside the string, which has taps 1 to 29*"
    nr_divider_tap_at_hi        "*tap 30 is outside the string*"
    nr_divider_tap_past_hi      "*tap 31 is outside the string*"
    nr_divider_tap_negative     "*tap -3 is outside the string*"
    nr_divider_tap_text         "*tap 'ten' is not a whole number of units*"
    nr_divider_tap_fraction     "*tap '3.5' is not a whole number of units*"
    nr_divider_tap_leading_zero "*tap '010' is not a whole number of units*"
    nr_divider_tap_order        "*taps must rise from LO without repeats, but 3 follows 10*"
    nr_divider_tap_twice        "*taps must rise from LO without repeats, but 3 follows 3*"
    nr_divider_no_tap           "*taps must be a list of at least one unit count*"
    nr_divider_tap_brace        "*taps must be a list of at least one unit count, not '3 \{10'*"
    nr_divider_units_fraction   "*units must be an integer from 2 to 128, not '30.5'*"
    nr_divider_units_text       "*units must be an integer from 2 to 128, not 'thirty'*"
    nr_divider_one_unit         "*units must be an integer from 2 to 128, not '1'*"
    nr_divider_many_units       "*units must be an integer from 2 to 128, not '129'*"
    nr_divider_dummies_negative "*dummies must be an integer from 0 to 4, not '-1'*"
    nr_divider_dummies_many     "*dummies must be an integer from 0 to 4, not '5'*"
    nr_divider_no_w             "*missing parameter 'w'*"
    nr_divider_no_l             "*missing parameter 'l'*"
    nr_divider_no_units         "*missing parameter 'units'*"
    nr_divider_no_taps          "*missing parameter 'taps'*"
    nr_divider_unknown_key      "*unknown parameter 'pitch'*"
} {
    test refuse_$cell [list expect_refused divider $divider_cases/bad_divider.params $cell $pattern]
}

# Just inside each limit: checked, typed and drawn, with a pin for every port
dict for {cell params} [nr::read_params $divider_cases/edge_divider.params] {
    test accept_$cell [list apply {{cell params} {
        set p [nr::divider::check $params]
        set dummies [dict get $p dummies]
        set taps [dict get $p taps]
        set ports [concat HI LO [lmap tap $taps {string cat T $tap}] VSS]
        divider_check_netlist $cell $params $ports [dict get $p units] $taps $dummies \
            [dict get $p w] [dict get $p l]
        set geometry [nr::divider::build $params]
        expect_equal [lsort $ports] [lsort [lmap pin [dict get $geometry pins] {lindex $pin 0}]] "pins of $cell"
        set bodies [lsearch -all -inline -index 0 [dict get $geometry shapes] pres]
        expect_equal [expr {[dict get $p units] + 2 * $dummies}] [llength $bodies] "bars of $cell"
    }} $cell $params]
}

# Netlists of the library: ports, one line per unit and dummy, sizes
foreach {cell ports units taps dummies w l} {
    nr_divider_s {HI LO T3 T6 T9 VSS} 12 {3 6 9} 1 0.5 5
    nr_divider_m {HI LO T3 T10 VSS} 30 {3 10} 1 0.5 15.4
    nr_divider_l {HI LO T6 T20 VSS} 60 {6 20} 2 1 30.8
} {
    test netlist_$cell [list apply {{cell library ports units taps dummies w l} {
        divider_check_netlist $cell [dict get $library $cell] $ports $units $taps $dummies $w $l
    }} $cell $divider_library $ports $units $taps $dummies $w $l]
}

test divider_library_cells {
    expect_equal {nr_divider_s nr_divider_m nr_divider_l} [dict keys $divider_library] "divider cells"
}

# nr_divider_m is the clock's VREF string, as the sizing left it
test divider_m_is_the_clock_string {
    set path [file join $::nr_root build sizing sizes.tcl]
    if {![file exists $path]} {
        error "no sizing at $path: run make sizing first"
    }
    set string [dict get [source $path] string]
    set params [dict get $divider_library nr_divider_m]
    foreach {key ours} {w w l l units units} {
        if {[dict get $string $key] != [dict get $params $ours]} {
            error "$key is [dict get $params $ours] in nr_divider.params and [dict get $string $key] in the sizing"
        }
    }
    expect_equal [lsort -integer [list [dict get $string vref2_units] [dict get $string vref1_units]]] \
        [dict get $params taps] "taps"
}

test divider_parser_refuses_multiplier {
    expect_error "*multiplier*" {
        divider_parse ".subckt c HI LO VSS\nXR1 HI LO VSS rppd w=0.500u l=5.000u b=0 m=2\n.ends c\n" c
    }
}

test divider_parser_refuses_bent_unit {
    expect_error "*unparsed line*" {
        divider_parse ".subckt c HI LO VSS\nXR1 HI LO VSS rppd w=0.500u l=5.000u b=1\n.ends c\n" c
    }
}

test divider_parser_needs_ends {
    expect_error "*no .ends line*" {
        divider_parse ".subckt c HI LO VSS\nXR1 HI LO VSS rppd w=0.500u l=5.000u b=0\n" c
    }
}

# Layout rules that the generator must keep in every bar
foreach cell {nr_divider_s nr_divider_m nr_divider_l} {
    test layout_$cell [list apply {{cell params} {
        set p [nr::divider::check $params]
        set w [dict get $p w_nm]
        set l [dict get $p l_nm]
        set shapes [dict get [nr::divider::build $params] shapes]
        set bodies [lsort -integer -index 1 [lsearch -all -inline -index 0 $shapes pres]]
        set contacts [lsearch -all -inline -index 0 $shapes pc]
        set previous {}
        foreach body $bodies {
            lassign $body layer x0 y0 x1 y1
            expect_equal [list $w $l] [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]] "body size"

            # Rppd.c: one contact row 0.2 um beyond each end, no nearer and no farther
            set ends {}
            foreach contact $contacts {
                lassign $contact layer cx0 cy0 cx1 cy1
                if {$cx0 < $x0 || $cx1 > $x1} continue
                expect_equal 160 [expr {$cy1 - $cy0}] "contact row height"
                lappend ends [expr {$cy0 >= $y1 ? $cy0 - $y1 : $y0 - $cy1}]
            }
            expect_equal {200 200} $ends "contact distances from the body at x = $x0"

            # Sal.b: salicide blocks of neighbours merge
            if {$previous ne ""} {
                expect_equal 480 [expr {$x0 - $previous}] "space between bodies"
            }
            set previous $x1
        }

        # the substrate ring holds everything else and starts at the origin
        expect_equal {0 0} [lrange [nr::bbox $shapes psd] 0 1] "lower left corner of the ring"
        lassign [nr::bbox $shapes psd] rx0 ry0 rx1 ry1
        lassign [nr::bbox $shapes {poly pres pc m2}] x0 y0 x1 y1
        if {$x0 < $rx0 + 1300 || $y0 < $ry0 + 1300 || $x1 > $rx1 - 1300 || $y1 > $ry1 - 1300} {
            error "the string comes within 0.8 um of the substrate ring"
        }
    }} $cell [dict get $divider_library $cell]]
}

# Input files
test divider_garbled_params {
    expect_error "*does not pair every cell name with a parameter set*" {
        nr::read_params $divider_cases/garbled_divider.params
    }
}

test divider_missing_params {
    expect_error "*cannot read parameter file*" {
        nr::read_params $divider_cases/no_such_divider.params
    }
}

test divider_magic_writes_nothing {
    expect_generator_refuses divider nr_divider_tap_at_hi $divider_cases/bad_divider.params \
        "*tap 30 is outside the string*"
}

# The fix adds EXTBlock 0.18 um around the poly of every bar (Rppd.d)
test divider_fix_adds_extblock {
    set out [file join $::nr_root build tests divider_fix]
    lassign [run_generator divider nr_divider_two_units $divider_cases/edge_divider.params $out] status output
    if {$status} {
        error "magic failed: [string range $output end-300 end]"
    }
    set gds $out/layout/nr_divider_two_units.gds
    exec [python_exe] $::nr_root/layout/primitives/nr_divider.fix.py $gds
    set report [exec [python_exe] -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
def region(layer, datatype):
    return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype))).merged()
bodies = region(128, 0)
poly = (region(5, 0) + bodies).merged().interacting(bodies)
block = region(111, 0)
grown = poly.sized(round(0.18 / layout.dbu))
merged = poly.sized(round(0.335 / layout.dbu))
print(bodies.count(), (grown - block).is_empty(), (block - merged).is_empty())
} $gds]
    expect_equal "4 1 1" [string map {True 1 False 0} $report] "bodies, EXTBlock over the poly grown by 0.18 um, and none beyond its merge"
}

test divider_fix_refuses_missing_gds {
    set status [catch {exec [python_exe] $::nr_root/layout/primitives/nr_divider.fix.py \
        $::nr_root/build/tests/no_such_divider.gds} output]
    if {!$status} {
        error "the fix ended without an error on a missing file"
    }
}

test divider_fix_refuses_garbled_gds {
    set status [catch {exec [python_exe] $::nr_root/layout/primitives/nr_divider.fix.py \
        $divider_cases/garbled_divider.params} output]
    if {!$status} {
        error "the fix ended without an error on a file that is no GDS"
    }
}
