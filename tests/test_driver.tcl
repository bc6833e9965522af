# The Magic driver: a refused cell stops with its message and writes nothing

proc run_driver {generator cell params_file out} {
    set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file readable $magicrc]} {
        error "no Magic start-up file at $magicrc"
    }
    set command [list env NR_GENERATOR=$generator NR_CELL=$cell NR_OUT=$out NR_PARAMS=$params_file \
        magic -dnull -noconsole -rcfile $magicrc $::nr_root/layout/build.tcl < /dev/null]
    set status [catch {exec {*}$command 2>@1} output]
    return [list $status $output]
}

proc outputs_in {folder} {
    if {![file isdirectory $folder]} {
        return {}
    }
    return [glob -nocomplain -directory $folder -type f */*]
}

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}

set cases $::nr_root/tests/cases
set scratch [file join $::nr_root build tests driver]

foreach {generator file cell pattern} {
    pair   bad_pair.params        nr_pair_short_l        "*under the kit's minimum of 0.130 um*"
    pair   bad_pair.params        nr_pair_narrow_finger  "*under the kit's minimum W*"
    pair   bad_pair.params        nr_pair_odd_nf         "*nf = 3 is odd*"
    pair   bad_pair.params        nr_pair_no_w           "*missing parameter 'w'*"
    pair   bad_pair.params        nr_pair_pattern        "*unknown pattern 'AABB'*"
    mirror bad_mirror.params      nr_mirror_ratio        "*ratio must be 1 or 2*"
    pair   garbled_brace.params   nr_pair_m              "*is not a list of cell names*"
    pair   edge_pair.params       nr_pair_unlisted       "*has no cell nr_pair_unlisted*"
    nokit  edge_pair.params       nr_pair_min_l          "*unknown generator 'nokit'*"
} {
    test driver_refuses_${generator}_$cell [list apply {{generator file cell pattern scratch} {
        set out $scratch/$cell
        file delete -force $out
        lassign [run_driver $generator $cell $file $out] status output
        if {$status == 0} {
            error "the driver exited 0"
        }
        if {![string match $pattern $output]} {
            error "the driver's message does not match '$pattern': [lrange [split $output \n] end-2 end]"
        }
        set written [outputs_in $out]
        if {[llength $written]} {
            error "the driver wrote $written"
        }
    }} $generator $cases/$file $cell $pattern $scratch]
}

test driver_writes_accepted_cell {
    set out $scratch/accepted
    file delete -force $out
    lassign [run_driver pair nr_pair_min_finger $cases/edge_pair.params $out] status output
    if {$status != 0} {
        error "the driver failed: [lrange [split $output \n] end-2 end]"
    }
    foreach file {layout/nr_pair_min_finger.gds netlist/nr_pair_min_finger.spice
                  lef/nr_pair_min_finger.lef} {
        if {![file size $out/$file]} {
            error "no $file"
        }
    }
}
