# Common centroid of the pair and mirror units, from the generators' placement

set pair_cells [nr::read_params $::nr_root/layout/primitives/nr_pair.params]
set mirror_cells [nr::read_params $::nr_root/layout/primitives/nr_mirror.params]

# one grid step
set tolerance 5

dict for {cell params} $pair_cells {
    test centroid_$cell [list apply {{params tolerance} {
        set placement [dict get [nr::pair::build $params] placement]
        set p [nr::pair::check $params]
        foreach label {A B} {
            set units [llength [lsearch -all -index 0 $placement $label]]
            expect_equal [expr {[dict get $p nf] / 2}] $units "units of $label"
        }
        nr::centroid::check $placement A B $tolerance
    }} $params $tolerance]
}

dict for {cell params} $mirror_cells {
    test centroid_$cell [list apply {{params tolerance} {
        set placement [dict get [nr::mirror::build $params] placement]
        set p [nr::mirror::check $params]
        set units_a [llength [lsearch -all -index 0 $placement A]]
        set units_b [llength [lsearch -all -index 0 $placement B]]
        expect_equal [expr {[dict get $p nf] / 2}] $units_a "reference units"
        expect_equal [expr {[dict get $p ratio] * $units_a}] $units_b "output units"
        nr::centroid::check $placement A B $tolerance
    }} $params $tolerance]
}

# The check itself: just inside and just past one grid step, both orders
test centroid_check_limits {
    set inside {{A 0 0 0} {A 0 10 0} {B 0 0 0} {B 0 0 0}}
    expect_equal 5.0 [nr::centroid::check $inside A B 5] "offset"
    set past {{A 0 0 0} {A 0 11 0} {B 0 0 0} {B 0 0 0}}
    expect_error "*5.5 nm apart*" {nr::centroid::check $past A B 5}
    expect_error "*5.5 nm apart*" {nr::centroid::check $past B A 5}
    set past_y {{A 0 0 0} {B 0 0 0} {B 0 0 11} {A 0 0 0}}
    expect_error "*5.5 nm apart*" {nr::centroid::check $past_y A B 5}
    expect_error "*5.5 nm apart*" {nr::centroid::check $past_y B A 5}
}

test centroid_check_refuses_bad_input {
    expect_error "*no unit is labelled B*" {nr::centroid::check {{A 0 0 0}} A B 5}
    expect_error "*is not {label row x y}*" {nr::centroid::check {{A 0 0}} A B 5}
    expect_error "*no numeric position*" {nr::centroid::check {{A 0 x 0} {B 0 0 0}} A B 5}
    expect_error "*no unit is labelled A*" {nr::centroid::check {} A B 5}
}

# The planted pair fault moves device A off centroid, and the check sees it
test centroid_catches_pair_fault {
    set scratch [file join $::nr_root build tests pair_fault]
    file delete -force $scratch
    file mkdir $scratch/layout/primitives
    file copy $::nr_root/layout/primitives/nr_pair.tcl $scratch/layout/primitives/nr_pair.tcl
    if {[catch {exec patch -s -p1 -d $scratch -i $::nr_root/tests/faults/pair_off_centroid.patch} message]} {
        error "the fault patch does not apply: $message"
    }
    set copy [interp create]
    set status [catch {
        $copy eval [list source $::nr_root/layout/lib/nr.tcl]
        $copy eval [list source $::nr_root/layout/lib/mos_array.tcl]
        $copy eval [list source $scratch/layout/primitives/nr_pair.tcl]
        $copy eval [list source $::nr_root/checks/centroid.tcl]
        set params [dict get $pair_cells nr_pair_l]
        $copy eval [list set params $params]
        $copy eval {set placement [dict get [nr::pair::build $params] placement]}
        set placement [$copy eval {set placement}]
        expect_error "*A and B lie*" {nr::centroid::check $placement A B $tolerance}
    } message]
    interp delete $copy
    if {$status} {
        error $message
    }
}
