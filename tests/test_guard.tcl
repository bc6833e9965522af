# Guard ring generator: refusals, limits, netlists, rings and contact pitch

set guard_cases $::nr_root/tests/cases
set guard_library [nr::read_params $::nr_root/layout/primitives/nr_guard.params]

# Refusals, one fault each
foreach {cell pattern} {
    nr_guard_unknown_kind    "*kind must be substrate or nwell, not 'pwell'*"
    nr_guard_empty_kind      "*kind must be substrate or nwell, not ''*"
    nr_guard_narrow_ring     "*ring width 0.295 um is under the kit's minimum of 0.300 um for a contacted tap (Cnt.a 0.16 um with Cnt.c 0.07 um on each side)*"
    nr_guard_narrow_ring_n   "*ring width 0.29 um is under the kit's minimum of 0.300 um*"
    nr_guard_wide_ring       "*ring width 5.01 um is over the 5.000 um that the generator draws*"
    nr_guard_ring_step       "*ring width 0.305 um is not on a 10 nm step*"
    nr_guard_ring_off_grid   "*0.5025 um is off the 5 nm grid*"
    nr_guard_close_pitch     "*contact pitch 0.335 um is under 0.340 um, the contact size and space (Cnt.a 0.16 um, Cnt.b 0.18 um)*"
    nr_guard_far_pitch       "*contact pitch 6.005 um is over 6.000 um*(LU.d)*"
    nr_guard_pitch_off_grid  "*0.502 um is off the 5 nm grid*"
    nr_guard_pitch_over_side "*contact pitch 0.865 um is longer than the ring's shorter side of 0.860 um*"
    nr_guard_small_box       "*box width 0.555 um is under the substrate ring's minimum of 0.560 um*(pSD.l)*"
    nr_guard_small_box_n     "*box height 1.095 um is under the nwell ring's minimum of 1.100 um*(NW.b)*(NW.e)*"
    nr_guard_large_box       "*box width 1000.005 um is over the 1000.000 um that the generator draws*"
    nr_guard_off_grid        "*24.002 um is off the 5 nm grid*"
    nr_guard_text_height     "*'tall' is not a number*"
    nr_guard_negative_box    "*box width -24 um is under the substrate ring's minimum*"
    nr_guard_no_kind         "*missing parameter 'kind'*"
    nr_guard_no_width        "*missing parameter 'width'*"
    nr_guard_no_height       "*missing parameter 'height'*"
    nr_guard_unknown_key     "*unknown parameter 'space'*"
} {
    test refuse_$cell [list expect_refused guard $guard_cases/bad_guard.params $cell $pattern]
}

# Expected ports, ring kind and supply of a guard ring's parameters
proc guard_expected {params} {
    return [dict get {
        substrate {VSS ptap VSS}
        nwell {VDD ntap VDD}
    } [dict get $params kind]]
}

# Ports and devices of the typed netlist
proc guard_check_netlist {cell params} {
    lassign [guard_expected $params] ports
    lassign [subckt_body [nr::guard::netlist $cell $params] $cell] found devices
    expect_equal $ports $found "ports of $cell"
    expect_equal {} $devices "devices of $cell"
}

# The one ring of a cell: kind, supply, the box as asked, and the diffusion
# around it, ring wide, with the cell's corner at the origin
proc guard_check_ring {cell params} {
    set p [nr::guard::check $params]
    set geometry [nr::guard::build $params]
    lassign [guard_expected $params] port kind supply
    set rings [dict get $geometry rings]
    expect_equal 1 [llength $rings] "rings of $cell"
    lassign [lindex $rings 0] found_kind found_supply x0 y0 x1 y1 width
    expect_equal [list $kind $supply] [list $found_kind $found_supply] "kind and supply of $cell"
    expect_equal [list [dict get $p width_nm] [dict get $p height_nm] [dict get $p ring_nm]] \
        [list [expr {$x1 - $x0}] [expr {$y1 - $y0}] $width] "box and ring width of $cell"
    set shapes [dict get $geometry shapes]
    set diffusion [dict get {ptap psd ntap nsd} $kind]
    expect_equal [list [expr {$x0 - $width}] [expr {$y0 - $width}] [expr {$x1 + $width}] [expr {$y1 + $width}]] \
        [nr::bbox $shapes $diffusion] "diffusion around the box of $cell"
    expect_equal {0 0} [lrange [nr::bbox $shapes] 0 1] "lower left corner of $cell"
    foreach shape [lsearch -all -inline -index 0 $shapes $diffusion] {
        lassign $shape layer sx0 sy0 sx1 sy1
        if {$sx0 < $x1 && $sx1 > $x0 && $sy0 < $y1 && $sy1 > $y0} {
            error "diffusion $shape lies inside the box of $cell"
        }
    }
    expect_equal [list $port] [lmap pin [dict get $geometry pins] {lindex $pin 0}] "pins of $cell"
    return [list $x0 $y0 $x1 $y1 $width]
}

# Contacts are 0.16 um squares on the ring's centre line: one at each corner,
# and along each side a row at exactly the pitch, with each end gap from one
# pitch to under two
proc guard_check_contacts {cell params} {
    set p [nr::guard::check $params]
    set pitch [dict get $p pitch_nm]
    lassign [guard_check_ring $cell $params] x0 y0 x1 y1 width
    set layer [dict get {substrate psc nwell nsc} [dict get $p kind]]
    set centres {}
    foreach shape [lsearch -all -inline -index 0 [dict get [nr::guard::build $params] shapes] $layer] {
        lassign $shape layer cx0 cy0 cx1 cy1
        expect_equal {160 160} [list [expr {$cx1 - $cx0}] [expr {$cy1 - $cy0}]] "contact size in $cell"
        lappend centres [list [expr {($cx0 + $cx1) / 2}] [expr {($cy0 + $cy1) / 2}]]
    }
    if {[llength [lsort -unique $centres]] != [llength $centres]} {
        error "$cell draws a contact twice"
    }
    set left [expr {$x0 - $width / 2}]
    set right [expr {$x1 + $width / 2}]
    set bottom [expr {$y0 - $width / 2}]
    set top [expr {$y1 + $width / 2}]
    set placed 0
    foreach {axis line along} [list 1 $bottom 0 1 $top 0 0 $left 1 0 $right 1] {
        set row [lsort -integer [lmap centre [lsearch -all -inline -index $axis $centres $line] {lindex $centre $along}]]
        set ends [expr {$along ? [list $bottom $top] : [list $left $right]}]
        expect_equal $ends [list [lindex $row 0] [lindex $row end]] "corner contacts of a side of $cell"
        set gaps {}
        foreach a [lrange $row 0 end-1] b [lrange $row 1 end] {
            lappend gaps [expr {$b - $a}]
        }
        foreach gap [lrange $gaps 1 end-1] {
            expect_equal $pitch $gap "contact pitch along a side of $cell"
        }
        foreach gap [list [lindex $gaps 0] [lindex $gaps end]] {
            if {$gap < $pitch || $gap >= 2 * $pitch} {
                error "an end gap of $gap nm in $cell is outside one to two pitches of $pitch nm"
            }
        }
        incr placed [expr {[llength $row] - 2}]
    }
    expect_equal [expr {$placed + 4}] [llength $centres] "contacts of $cell, all on the centre line"
}

# Just inside each limit: checked, typed and drawn
dict for {cell params} [nr::read_params $guard_cases/edge_guard.params] {
    test accept_$cell [list apply {{cell params} {
        guard_check_netlist $cell $params
        guard_check_contacts $cell $params
    }} $cell $params]
}

test guard_library_cells {
    expect_equal {nr_guard_p_s nr_guard_p_m nr_guard_p_l nr_guard_n_s nr_guard_n_m nr_guard_n_l} \
        [dict keys $guard_library] "guard cells"
}

dict for {cell params} $guard_library {
    test netlist_$cell [list guard_check_netlist $cell $params]
    test rings_$cell [list guard_check_ring $cell $params]
    test contacts_$cell [list guard_check_contacts $cell $params]
}

# The library's boxes as asked, in um
foreach {cell kind width height} {
    nr_guard_p_s substrate 24 19
    nr_guard_p_m substrate 35 44.5
    nr_guard_p_l substrate 154 186
    nr_guard_n_s nwell 24 19
    nr_guard_n_m nwell 35 44.5
    nr_guard_n_l nwell 154 186
} {
    test box_$cell [list apply {{cell params kind width height} {
        lassign [lindex [dict get [nr::guard::build $params] rings] 0] ring supply x0 y0 x1 y1
        expect_equal [list [expr {$kind eq "substrate" ? "ptap VSS" : "ntap VDD"}] [nr::nm $width] [nr::nm $height]] \
            [list "$ring $supply" [expr {$x1 - $x0}] [expr {$y1 - $y0}]] "ring of $cell"
    }} $cell [dict get $guard_library $cell] $kind $width $height]
}

test guard_row_centres_its_contacts {
    expect_equal {500 1000 1500 2000 2500} [nr::guard::row 3000 500] "row over six pitches"
    expect_equal {600 1100 1600 2100} [nr::guard::row 2700 500] "row with 200 nm to share"
    expect_equal {605 1105} [nr::guard::row 1715 500] "row with 215 nm to share, snapped to the grid"
    expect_equal {} [nr::guard::row 999 500] "row under two pitches"
}

# Magic: one cut per drawn square, and nothing written for a refused cell
foreach cell {nr_guard_p_s nr_guard_n_s} {
    test cuts_$cell [list apply {{cell params} {
        set out [file join $::nr_root build tests guard_$cell]
        lassign [run_generator guard $cell $::nr_root/layout/primitives/nr_guard.params $out] status output
        if {$status} {
            error "magic failed: [string range $output end-300 end]"
        }
        set layer [dict get {substrate psc nwell nsc} [dict get $params kind]]
        set squares [lsearch -all -inline -index 0 [dict get [nr::guard::build $params] shapes] $layer]
        set cuts [exec [python_exe] -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
cuts = db.Region(top.begin_shapes_rec(layout.layer(6, 0)))
print(cuts.count(), " ".join(sorted({f"{p.bbox().width()}x{p.bbox().height()}" for p in cuts.each()})))
} $out/layout/$cell.gds]
        expect_equal "[llength $squares] 160x160" $cuts "cuts in the GDS of $cell"
    }} $cell [dict get $guard_library $cell]]
}

test guard_magic_writes_nothing {
    expect_generator_refuses guard nr_guard_close_pitch $guard_cases/bad_guard.params \
        "*contact pitch 0.335 um is under 0.340 um*"
}

test guard_magic_writes_nothing_for_missing_params {
    expect_generator_refuses guard nr_guard_p_s $guard_cases/no_such_guard.params \
        "*cannot read parameter file*"
}

test guard_garbled_params {
    expect_error "*is not a list of cell names and parameter sets*" {
        nr::read_params $guard_cases/garbled_brace.params
    }
}
