# Ring check: closed and tied rings pass, open, untied and unreadable ones fail

set ring_cases [file join $::nr_root build tests rings]

proc ring_layouts {} {
    once ring_layouts {
        file delete -force $::ring_cases
        exec [python_exe] $::nr_root/tests/cases/ring_layouts.py $::ring_cases
    }
}

# Exit status and output of the check on files of the case folder
proc ring_check {args} {
    ring_layouts
    set files [lmap name $args {file join $::ring_cases $name}]
    set status [catch {exec [python_exe] $::nr_root/checks/rings.py {*}$files} output]
    return [list $status $output]
}

proc ring_passes {name} {
    lassign [ring_check $name.gds $name.rings] status output
    if {$status} {
        error "the check failed: $output"
    }
    if {![string match "*is closed and tied*rings: 1 checked, 0 failed" $output]} {
        error "unexpected report: $output"
    }
}

proc ring_fails {pattern args} {
    lassign [ring_check {*}$args] status output
    if {!$status} {
        error "the check passed: $output"
    }
    if {![string match $pattern $output]} {
        error "report '$output' does not match '$pattern'"
    }
}

test ring_closed_and_tied_passes {ring_passes ring_closed_tied}
test ring_tied_through_metal2_passes {ring_passes ring_detour}
test ring_ntap_in_its_well_passes {ring_passes ring_ntap_closed}

test ring_with_a_gap_fails {
    ring_fails "*FAIL ring_gap_wide: ptap ring on VSS*is not closed*" ring_gap_wide.gds ring_gap_wide.rings
}
test ring_with_a_gap_narrower_than_a_contact_fails {
    ring_fails "*FAIL ring_gap_narrow: ptap ring on VSS*is not closed*" ring_gap_narrow.gds ring_gap_narrow.rings
}
test ring_without_contacts_fails {
    ring_fails "*FAIL ring_no_contacts:*is closed but not tied to VSS*" ring_no_contacts.gds ring_no_contacts.rings
}
test ring_with_its_label_on_other_metal_fails {
    ring_fails "*FAIL ring_label_apart:*is closed but not tied to VSS*" ring_label_apart.gds ring_label_apart.rings
}
test ring_with_the_wrong_label_fails {
    ring_fails "*FAIL ring_wrong_label:*is closed but not tied to VSS*" ring_wrong_label.gds ring_wrong_label.rings
}
test ring_without_a_label_fails {
    ring_fails "*FAIL ring_no_label:*is closed but not tied to VSS*" ring_no_label.gds ring_no_label.rings
}
test ring_ntap_without_its_well_fails {
    ring_fails "*FAIL ring_ntap_no_well:*has no ntap diffusion*" ring_ntap_no_well.gds ring_ntap_no_well.rings
}

# one good and one open ring fail together, in either order
test ring_check_fails_on_any_ring {
    ring_fails "*ok   ring_closed_tied*FAIL ring_gap_wide*2 checked, 1 failed*" \
        ring_closed_tied.gds ring_closed_tied.rings ring_gap_wide.gds ring_gap_wide.rings
    ring_fails "*FAIL ring_gap_wide*ok   ring_closed_tied*2 checked, 1 failed*" \
        ring_gap_wide.gds ring_gap_wide.rings ring_closed_tied.gds ring_closed_tied.rings
}

# unreadable inputs
test ring_check_fails_on_a_missing_layout {
    ring_fails "*FAIL*no_such.gds: no such layout*" no_such.gds ring_closed_tied.rings
}
test ring_check_fails_on_a_garbled_layout {
    ring_layouts
    set handle [open $::ring_cases/garbled.gds w]
    puts $handle "this is no GDS"
    close $handle
    ring_fails "*FAIL*garbled.gds: not a readable layout*" garbled.gds ring_closed_tied.rings
}
test ring_check_fails_on_a_missing_rings_file {
    ring_fails "*FAIL*no_such.rings: no such rings file*" ring_closed_tied.gds no_such.rings
}
test ring_check_fails_on_a_garbled_rings_file {
    ring_layouts
    foreach {name text pattern} {
        short.rings "ptap VSS 2000 2000 12000\n" "*expected 'kind supply x0 y0 x1 y1 width'*"
        kind.rings "ptop VSS 2000 2000 12000 12000 500\n" "*unknown ring kind 'ptop'*"
        float.rings "ptap VSS 2000 2000 12000.5 12000 500\n" "*coordinates are not whole nm*"
        empty.rings "\n" "*no ring in the file*"
        flat.rings "ptap VSS 2000 2000 2000 12000 500\n" "*empty box or width*"
    } {
        set handle [open $::ring_cases/$name w]
        puts -nonewline $handle $text
        close $handle
        ring_fails $pattern ring_closed_tied.gds $name
    }
}
test ring_check_needs_pairs {
    ring_fails "*usage*" ring_closed_tied.gds
}
