# Parameter files

set cases $::nr_root/tests/cases

test params_library_files {
    set pairs [nr::read_params $::nr_root/layout/primitives/nr_pair.params]
    expect_equal {nr_pair_s nr_pair_m nr_pair_l} [dict keys $pairs] "pair cells"
    set mirrors [nr::read_params $::nr_root/layout/primitives/nr_mirror.params]
    expect_equal {nr_mirror1_s nr_mirror1_m nr_mirror1_l nr_mirror2_s nr_mirror2_m nr_mirror2_l} \
        [dict keys $mirrors] "mirror cells"
}

foreach {name pattern} {
    garbled_brace      "*is not a list of cell names*"
    garbled_lone_name  "*does not pair every cell name*"
    garbled_odd_values "*are not key and value pairs*"
    garbled_prefix     "*not a cell name with the nr_ prefix*"
    garbled_twice      "*nr_pair_m is given twice*"
    garbled_empty      "*holds no cell*"
} {
    test params_$name [list expect_error $pattern [list nr::read_params $cases/$name.params]]
}

test params_missing_file {
    expect_error "*cannot read parameter file*" {nr::read_params $cases/no_such_file.params}
}

# A parameter file is data: a command in it is never run
test params_not_evaluated {
    set here [pwd]
    set scratch [file join $::nr_root build tests params]
    file delete -force $scratch
    file mkdir $scratch
    cd $scratch
    set status [catch {
        expect_error "*parameters of nr_pair_m are not key and value pairs*" \
            {nr::read_params $cases/garbled_command.params}
    } message]
    set evaluated [file exists evaluated]
    cd $here
    if {$status} {
        error $message
    }
    if {$evaluated} {
        error "a command in the parameter file was run"
    }
}
