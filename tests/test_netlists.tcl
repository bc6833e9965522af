# Netlists written by the generators: devices and sizes of every library cell

# Expected devices, typed from the library's sizes: name drain gate source bulk w l ng
set expected {
    nr_pair_s {{DA DB GA GB S VDD VSS} {
        {XA DA GA S VDD 8 0.5 4} {XB DB GB S VDD 8 0.5 4} {XD S S S VDD 4 0.5 2}}}
    nr_pair_m {{DA DB GA GB S VDD VSS} {
        {XA DA GA S VDD 16 0.5 4} {XB DB GB S VDD 16 0.5 4} {XD S S S VDD 8 0.5 2}}}
    nr_pair_l {{DA DB GA GB S VDD VSS} {
        {XA DA GA S VDD 32 0.5 8} {XB DB GB S VDD 32 0.5 8} {XD S S S VDD 32 0.5 8}}}
    nr_mirror1_s {{IN OUT VDD VSS} {
        {XA IN IN VDD VDD 4 1 4} {XB OUT IN VDD VDD 4 1 4} {XD VDD VDD VDD VDD 2 1 2}}}
    nr_mirror1_m {{IN OUT VDD VSS} {
        {XA IN IN VDD VDD 20 1 4} {XB OUT IN VDD VDD 20 1 4} {XD VDD VDD VDD VDD 10 1 2}}}
    nr_mirror1_l {{IN OUT VDD VSS} {
        {XA IN IN VDD VDD 40 1 8} {XB OUT IN VDD VDD 40 1 8} {XD VDD VDD VDD VDD 20 1 4}}}
    nr_mirror2_s {{IN OUT VDD VSS} {
        {XA IN IN VDD VDD 4 1 4} {XB OUT IN VDD VDD 8 1 8} {XD VDD VDD VDD VDD 2 1 2}}}
    nr_mirror2_m {{IN OUT VDD VSS} {
        {XA IN IN VDD VDD 20 1 4} {XB OUT IN VDD VDD 40 1 8} {XD VDD VDD VDD VDD 10 1 2}}}
    nr_mirror2_l {{IN OUT VDD VSS} {
        {XA IN IN VDD VDD 40 1 8} {XB OUT IN VDD VDD 80 1 16} {XD VDD VDD VDD VDD 20 1 4}}}
}

# Devices of a netlist as {name d g s b w l ng}, w and l in um
proc parse_netlist {text cell} {
    lassign [subckt_body $text $cell] ports lines
    set devices {}
    foreach line $lines {
        if {![regexp {^(X\S+) (\S+) (\S+) (\S+) (\S+) sg13_lv_pmos w=([0-9.]+)u l=([0-9.]+)u ng=([0-9]+)$} \
                  $line -> name d g s b w l ng]} {
            error "unparsed line '$line'"
        }
        lappend devices [list $name $d $g $s $b [expr {$w + 0}] [expr {$l + 0}] $ng]
    }
    return [list $ports $devices]
}

set pair_cells [nr::read_params $::nr_root/layout/primitives/nr_pair.params]
set mirror_cells [nr::read_params $::nr_root/layout/primitives/nr_mirror.params]

dict for {cell want} $expected {
    test netlist_$cell [list apply {{cell want pair_cells mirror_cells} {
        if {[dict exists $pair_cells $cell]} {
            set text [nr::pair::netlist $cell [dict get $pair_cells $cell]]
        } else {
            set text [nr::mirror::netlist $cell [dict get $mirror_cells $cell]]
        }
        lassign [parse_netlist $text $cell] ports devices
        lassign $want want_ports want_devices
        expect_equal $want_ports $ports "ports of $cell"
        expect_equal [llength $want_devices] [llength $devices] "device count of $cell"
        foreach device $devices wanted $want_devices {
            foreach field {name drain gate source bulk} index {0 1 2 3 4} {
                expect_equal [lindex $wanted $index] [lindex $device $index] "$field of [lindex $device 0]"
            }
            foreach field {w l} index {5 6} {
                if {abs([lindex $wanted $index] - [lindex $device $index]) > 1e-9} {
                    error "$field of [lindex $device 0] is [lindex $device $index] um, expected [lindex $wanted $index] um"
                }
            }
            expect_equal [lindex $wanted 7] [lindex $device 7] "ng of [lindex $device 0]"
        }
    }} $cell $want $pair_cells $mirror_cells]
}

# The parser itself refuses what it cannot read
test netlist_parser_refuses_multiplier {
    expect_error "*multiplier*" {
        parse_netlist ".subckt c A\nXA A A A A sg13_lv_pmos w=1.000u l=0.500u ng=2 m=2\n.ends c\n" c
    }
}
test netlist_parser_refuses_unknown_line {
    expect_error "*unparsed line*" {
        parse_netlist ".subckt c A\nR1 A B 1k\n.ends c\n" c
    }
}
test netlist_parser_needs_ends {
    expect_error "*no .ends line*" {
        parse_netlist ".subckt c A\nXA A A A A sg13_lv_pmos w=1.000u l=0.500u ng=2\n" c
    }
}
