# Parallel MOS fingers of an extraction merged by tools/merge_extracted.tcl

source $::nr_root/tools/merge_extracted.tcl

set merge_root [file join $::nr_root build tests merge]
file delete -force $merge_root
file mkdir $merge_root

proc merge_case {case_name} {
    return [nr::merge::netlist [case_text tests cases $case_name]]
}

# Device lines of a merged netlist, in order
proc merge_devices {result} {
    return [lsearch -all -inline -regexp [split [dict get $result text] \n] {sg13_(lv|hv)_[np]mos}]
}

proc merge_close {expected actual what} {
    if {abs($actual - $expected) > 1e-9 * abs($expected)} {
        error "$what is $actual, expected $expected"
    }
}

proc merge_kit_file {model} {
    set kind [lindex [split $model _] 1]
    return [file join [nr::spice::pdk] libs.tech ngspice models sg13g2_mos${kind}_mod.lib]
}

# The subcircuit of one model in the kit, from .subckt to .ends
proc merge_kit_subckt {model} {
    set handle [open [merge_kit_file $model] r]
    set text [read $handle]
    close $handle
    if {![regexp "\n(\\.subckt $model d g s b\n.*?\n\\.ends)" $text -> body]} {
        error "no subcircuit $model in [merge_kit_file $model]"
    }
    return $body
}

# 0.102 + 0.1476 = 0.2496p, 1.28 + 1.54 = 2.82u, 0.0861 + 0.1533 = 0.2394p,
# 0.83 + 1.15 = 1.98u, 0.3 + 0.6 = 0.9u and 1 + 2 = 3 fingers
test merge_sums_two_fingers {
    set result [merge_case merge_two_fingers.spice]
    expect_equal 2 [dict get $result devices] "devices"
    expect_equal 1 [dict get $result merged] "merged devices"
    expect_equal [list "X0 D G S VSS sg13_lv_nmos ad=0.2496p pd=2.82u as=0.2394p ps=1.98u w=0.9u l=0.13u ng=3 pre_layout=0"] \
        [merge_devices $result] "merged device"
}

# X1 runs from S to D, so its as of 0.2628p is a drain area of X0
test merge_exchanges_areas_of_a_turned_finger {
    set result [merge_case merge_exchanged.spice]
    expect_equal [list "X0 D G S VSS sg13_lv_nmos ad=0.5256p pd=4.36u as=0.3066p ps=2.3u w=1.46u l=0.13u ng=2 pre_layout=0"] \
        [merge_devices $result] "merged device"
}

# X7, whose l of 130n is X0's 0.13u, and X9, two fingers of X0's width,
# join X0; X8, a finger of 0.6 um, stays apart
test merge_leaves_different_devices_apart {
    set result [merge_case merge_apart.spice]
    expect_equal 10 [dict get $result devices] "devices"
    expect_equal 8 [dict get $result merged] "merged devices"
    set devices [merge_devices $result]
    expect_equal {X0 X1 X2 X3 X4 X5 X6 X8} [lmap line $devices {lindex $line 0}] "device names"
    expect_equal "X0 D G S VSS sg13_lv_nmos ad=0.4p pd=4.8u as=0.4p ps=4.8u w=2u l=0.13u ng=4 pre_layout=0" \
        [lindex $devices 0] "X0"
    foreach line [lrange $devices 1 end-1] {
        if {![string match "* w=0.5u *" $line]} {
            error "merged in '$line'"
        }
    }
    expect_equal "X8 D G S VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.6u l=0.13u ng=1 pre_layout=0" \
        [lindex $devices end] "X8"
}

# The dummies on S merge into X0 and stay, X1 and the supply dummy X3 apart
test merge_keeps_dummies_apart_from_the_active_device {
    set result [merge_case merge_dummies.spice]
    expect_equal [list \
        "X0 S S S VDD sg13_lv_pmos ad=1.68p pd=8.84u as=1.68p ps=8.84u w=8u l=0.5u ng=2 pre_layout=0" \
        "X1 D G S VDD sg13_lv_pmos ad=0.84p pd=4.42u as=0.84p ps=4.42u w=4u l=0.5u ng=1 pre_layout=0" \
        "X3 VDD VDD VDD VDD sg13_lv_pmos ad=0.84p pd=4.42u as=0.84p ps=4.42u w=4u l=0.5u ng=1 pre_layout=0"] \
        [merge_devices $result] "devices"
}

# With as=0 the kit gives X0 as = ad = 4u * 0.34u = 1.36p and
# ps = pd = 2 * (4u + 0.34u) = 8.68u, and ignores its ad of 0.84p
test merge_gives_a_zero_area_finger_the_kit_areas {
    set result [merge_case merge_zero_area.spice]
    expect_equal [list "X0 S S S VDD sg13_lv_pmos ad=2.2p pd=13.1u as=2.2p ps=13.1u w=8u l=0.5u ng=2 pre_layout=0"] \
        [merge_devices $result] "merged device"
}

# Odd, w = 3u in 3 fingers: as = ad = 1u * (0.34u + 0.38u) = 0.72p and
# ps = pd = 2 * (1u * 2 + 0.34u + 0.38u) = 5.44u.
# Even, w = 2u in 2 fingers: as = 1u * 2 * 0.34u = 0.68p, ad = 1u * 0.38u = 0.38p,
# ps = 2 * (1u * 2 + 2 * 0.34u) = 5.36u, pd = (1u + 0.38u) * 2 = 2.76u.
# Below wmin a finger counts as 0.15u wide: 0.1u gives 0.15u * 0.34u = 0.051p.
test merge_kit_areas_of_odd_and_even_fingers {
    foreach {w ng expected} {
        3e-6 3 {as 0.72e-12 ad 0.72e-12 ps 5.44e-6 pd 5.44e-6}
        2e-6 2 {as 0.68e-12 ad 0.38e-12 ps 5.36e-6 pd 2.76e-6}
        0.1e-6 1 {as 0.051e-12 ad 0.051e-12 ps 0.98e-6 pd 0.98e-6}
    } {
        set areas [nr::merge::kit_areas sg13_hv_pmos $w $ng]
        dict for {name value} $expected {
            merge_close $value [dict get $areas $name] "$name of $ng fingers of $w"
        }
    }
}

test merge_constants_match_the_kit {
    dict for {model constants} $nr::merge::kits {
        set body [merge_kit_subckt $model]
        foreach name {z1 z2 wmin} value $constants {
            if {![regexp "\n\\+\[^\n\]* $name=(\\S+)" $body -> kit]} {
                error "$model has no $name in the kit"
            }
            merge_close [nr::merge::value $kit] $value "$name of $model"
        }
        set compact [string map {" " ""} $body]
        if {[string first "if(as<=1e-50)" $compact] < 0} {
            error "$model no longer computes its areas when as is zero"
        }
        dict for {branch formulas} $nr::merge::kit_formulas {
            dict for {name formula} $formulas {
                if {[string first "$name='$formula'" $compact] < 0} {
                    error "$model does not compute $name as $formula ($branch fingers)"
                }
            }
        }
    }
}

# The two switch fingers become one line at the first, all else is unchanged
test merge_passes_other_lines_through_in_order {
    set input [split [case_text tests cases merge_passives.spice] \n]
    set output [split [dict get [merge_case merge_passives.spice] text] \n]
    set switch "X0 net_a TRIM0 VSS VSS sg13_lv_nmos ad=0.204p pd=2.56u as=0.204p ps=2.56u w=0.6u l=0.13u ng=2 pre_layout=0"
    set expected [lreplace $input 6 7]
    set expected [lreplace $expected 3 3 $switch "Cfringe_X0_d TRIM0 net_a 6e-17" "Cfringe_X0_s TRIM0 VSS 6e-17"]
    expect_equal $expected $output "merged netlist"
}

# The fringe that the kit's cfrw takes away from a device of ng fingers:
# two 0.3 um NMOS fingers apart have 2 x 0.3 x 0.2 fF a side, merged 0.6 x
# 0.2 / 2 fF, so 0.06 fF goes back on each side. PMOS takes 0.1 fF/um, and
# a dummy, whose gate is its drain and source, needs none.
test merge_puts_back_the_fringe {
    set nmos "X0 D G S B sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.13u pre_layout=0"
    set text [dict get [nr::merge::netlist ".subckt two D G S B\n$nmos\n[string map {X0 X1} $nmos]\n.ends two\n"] text]
    expect_equal {{Cfringe_X0_d G D 6e-17} {Cfringe_X0_s G S 6e-17}} [lsearch -all -inline [split $text \n] Cfringe*] "NMOS"
    set pmos [string map {nmos pmos w=0.3u w=2u} $nmos]
    set text [dict get [nr::merge::netlist ".subckt two D G S B\n$pmos\n[string map {X0 X1} $pmos]\n[string map {X0 X2} $pmos]\n.ends two\n"] text]
    expect_equal {{Cfringe_X0_d G D 4e-16} {Cfringe_X0_s G S 4e-16}} [lsearch -all -inline [split $text \n] Cfringe*] "three PMOS"
    set dummy [string map {{D G S B} {S S S B}} $nmos]
    set text [dict get [nr::merge::netlist ".subckt dummy S B\n$dummy\n[string map {X0 X1} $dummy]\n.ends dummy\n"] text]
    expect_equal {} [lsearch -all -inline [split $text \n] Cfringe*] "dummy"
    set single [dict get [nr::merge::netlist ".subckt one D G S B\n$nmos\n.ends one\n"] text]
    expect_equal {} [lsearch -all -inline [split $single \n] Cfringe*] "a lone finger"
}

# A second simulation: the gate to drain and gate to source capacitance of
# eight fingers of 0.4 um apart, and of their merged device with and without
# the fringe put back, at 1 MHz with the gate at 0 V
test merge_fringe_matches_the_fingers {
    set limits [nr::spice::read_limits $::nr_root/signoff/primitives.limits.toml]
    set corner [lindex [dict get $limits corners] [lsearch -index 1 [dict get $limits corners] tt]]
    foreach model {sg13_lv_nmos sg13_lv_pmos} {
        set finger "X0 DA G SA B $model ad=0.136p pd=1.48u as=0.136p ps=1.48u w=0.4u l=0.13u pre_layout=0"
        set apart {}
        for {set k 0} {$k < 8} {incr k} {
            lappend apart [string map [list X0 X$k] $finger]
        }
        set merged [dict get [nr::merge::netlist ".subckt fingers DA G SA B\n[join $apart \n]\n.ends fingers\n"] text]
        set bare [join [lsearch -all -inline -not [split $merged \n] Cfringe*] \n]
        set deck [join [list "fringe of merged fingers" ".include corner.spice" \
            [join $apart \n] [string map {DA DM SA SM} $merged] [string map {DA DB SA SB fingers bare} $bare] \
            "XM DM G SM B fingers" "XB DB G SB B bare" \
            "Vg G 0 dc 0 ac 1" "Vb B 0 0" "Vda DA 0 0" "Vsa SA 0 0" "Vdm DM 0 0" "Vsm SM 0 0" "Vdb DB 0 0" "Vsb SB 0 0" \
            ".control" "ac lin 1 1meg 1meg" "let k = 1e15 / (2 * pi * 1e6)" \
            "let apart_ff = abs(imag(vda#branch)) * k" "let merged_ff = abs(imag(vdm#branch)) * k" \
            "let bare_ff = abs(imag(vdb#branch)) * k" "let source_apart_ff = abs(imag(vsa#branch)) * k" \
            "let source_merged_ff = abs(imag(vsm#branch)) * k" \
            "print apart_ff merged_ff bare_ff source_apart_ff source_merged_ff" ".endc" ".end"] \n]
        set folder [file join $::nr_root build tests merge_fringe $model]
        file delete -force $folder
        file mkdir $folder
        nr::spice::write_file $folder/bench.sp $deck
        set figures [nr::spice::run $folder $folder/bench.sp [dict create corner.spice [nr::spice::corner_lines $corner]] \
            {apart_ff merged_ff bare_ff source_apart_ff source_merged_ff}]
        dict with figures {}
        if {abs($merged_ff / $apart_ff - 1) > 0.015 || abs($source_merged_ff / $source_apart_ff - 1) > 0.015} {
            error "$model: merged $merged_ff and $source_merged_ff fF against $apart_ff and $source_apart_ff fF apart"
        }
        if {abs($bare_ff / $apart_ff - 1) < 0.2} {
            error "$model: without the fringe the merged device has $bare_ff fF against $apart_ff fF, too close to show the loss"
        }
    }
}

test merge_refuses_a_garbled_netlist {
    expect_error "line 4: too few fields*" {merge_case merge_garbled.spice}
    expect_error "line 3: X0 has a multiplier m=2" {merge_case merge_multiplier.spice}
    expect_error "*empty*" {merge_case merge_empty.spice}
    expect_error "*no .subckt*" {nr::merge::netlist "* a comment\nX0 D G S B sg13_lv_nmos w=1u l=1u\n"}

    set good "X0 D G S B sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u"
    foreach {edit pattern} {
        {w=1u {w 1u}} "*parameter 'w' has no value"
        {l=0.13u l=0.13x} "*unknown suffix 'x'"
        {l=0.13u l=0.13um} "*unknown suffix 'um'"
        {w=1u w=1.0.2u} "*'1.0.2u' is not a number"
        {w=1u w=} "*parameter 'w=' has no value"
        {w=1u mult=2} "*multiplier mult=2"
        {w=1u {}} "*X0 has no w"
        {ps=1u ps=1u\ ng=1.5} "*ng=1.5*"
        {{X0 D G S B} {X0 D G S}} "*too few fields*"
        {{X0 D G S B} {X0 D G S B E}} "*the model is not the sixth field*"
        {X0 M0} "*must be a subcircuit call*"
    } {
        set line [string map $edit $good]
        expect_error "line 2: $pattern" [list nr::merge::netlist ".subckt bad D G S B\n$line\n.ends bad\n"]
    }
}

# The command line stops with a message and no output file
test merge_command_fails_without_writing {
    set tool [file join $::nr_root tools merge_extracted.tcl]
    set out [file join $::merge_root out.spice]
    foreach {case_name pattern} {
        missing.spice "merge: cannot read *missing.spice*"
        merge_empty.spice "merge: *merge_empty.spice: the netlist is empty"
        merge_garbled.spice "merge: *merge_garbled.spice: line 4: too few fields*"
    } {
        file delete $out
        set status [catch {exec tclsh $tool [file join $::nr_root tests cases $case_name] $out} message]
        if {!$status || [lindex $::errorCode 0] ne "CHILDSTATUS" || [lindex $::errorCode 2] != 1} {
            error "$case_name: exit [lrange $::errorCode 0 2], '$message'"
        }
        if {![string match $pattern $message]} {
            error "$case_name: '$message'"
        }
        if {[file exists $out]} {
            error "$case_name: $out was written"
        }
    }
}

test merge_command_writes_and_counts {
    set tool [file join $::nr_root tools merge_extracted.tcl]
    set out [file join $::merge_root merge_apart.spice]
    set message [exec tclsh $tool [file join $::nr_root tests cases merge_apart.spice] $out]
    expect_equal "merge_apart: 10 MOS devices merged into 8" $message "summary"
    expect_equal "[dict get [merge_case merge_apart.spice] text]" [case_text build tests merge merge_apart.spice] "written netlist"
}
