# Parameter checks of the pair and mirror generators

set cases $::nr_root/tests/cases

foreach {cell pattern} {
    nr_pair_short_l       "*L = 0.125 um is under the kit's minimum of 0.130 um*"
    nr_pair_narrow_finger "*finger width 0.140 um is under the kit's minimum W of 0.150 um*"
    nr_pair_uncontacted   "*finger width 0.290 um is too narrow for a diffusion contact*"
    nr_pair_long_finger   "*finger width 10.020 um is over 10 um*"
    nr_pair_odd_nf        "*nf = 3 is odd*"
    nr_pair_abba_six      "*ABBA needs an even number of units*multiple of 4*"
    nr_pair_no_w          "*missing parameter 'w'*"
    nr_pair_no_l          "*missing parameter 'l'*"
    nr_pair_no_nf         "*missing parameter 'nf'*"
    nr_pair_pattern       "*unknown pattern 'AABB'*"
    nr_pair_abab_one_row  "*ABAB is common-centroid only over an even number of rows*"
    nr_pair_unknown_key   "*unknown parameter 'width'*"
    nr_pair_text_w        "*'sixteen' is not a number*"
    nr_pair_off_grid      "*0.5015 um is off the 5 nm grid*"
    nr_pair_octal_nf      "*nf must be an integer from 2 to 64, not '010'*"
} {
    test refuse_$cell [list expect_refused pair $cases/bad_pair.params $cell $pattern]
}

foreach {cell pattern} {
    nr_mirror_short_l       "*L = 0.125 um is under the kit's minimum*"
    nr_mirror_narrow_finger "*under the kit's minimum W*"
    nr_mirror_odd_nf        "*nf = 3 is odd*"
    nr_mirror_six           "*nf = 6 must be a multiple of 4*"
    nr_mirror_ratio         "*ratio must be 1 or 2, not '3'*"
    nr_mirror_no_ratio      "*missing parameter 'ratio'*"
    nr_mirror_no_w          "*missing parameter 'w'*"
    nr_mirror_pattern       "*unknown parameter 'pattern'*"
} {
    test refuse_$cell [list expect_refused mirror $cases/bad_mirror.params $cell $pattern]
}

# Just inside each limit
foreach cell {nr_pair_min_l nr_pair_min_finger nr_pair_max_finger nr_pair_abab_two_rows} {
    test accept_$cell [list apply {{file cell} {
        set params [dict get [nr::read_params $file] $cell]
        nr::pair::check $params
        set geometry [nr::pair::build $params]
        if {[llength [dict get $geometry shapes]] == 0} {
            error "no shapes"
        }
    }} $cases/edge_pair.params $cell]
}
