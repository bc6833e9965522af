# Schematics drawn from cell descriptions, and the netlists xschem exports from them

source $::nr_root/xschem/draw.tcl
source $::nr_root/xschem/cells/nr_inv.tcl

set scratch [file join $::nr_root build tests schematic]
file delete -force $scratch

proc files_in {folder} {
    if {![file isdirectory $folder]} {
        return {}
    }
    return [glob -nocomplain -directory $folder -type f *]
}

# xschem in batch mode with our start-up file, the folder's own symbols
# first, and a HOME of its own since CI has none
proc export_netlist {schematic subckt} {
    if {[auto_execok xschem] eq ""} {
        error "xschem: not found on PATH"
    }
    set folder [file dirname $schematic]
    set name [file rootname [file tail $schematic]]
    file mkdir $folder/home/.xschem $folder/netlist
    set setup "set XSCHEM_LIBRARY_PATH $folder:\$XSCHEM_LIBRARY_PATH"
    if {$subckt} {
        append setup "; set top_is_subckt 1"
    }
    set netlist $folder/netlist/$name.spice
    file delete $netlist
    set command [list env HOME=$folder/home xschem -n -s -q --rcfile $::nr_root/xschem/xschemrc \
        --tcl $setup -o $folder/netlist -N $name.spice $schematic]
    if {[catch {exec {*}$command 2>@1} output]} {
        error "xschem failed on $schematic: $output"
    }
    if {![file exists $netlist]} {
        error "xschem wrote no netlist for $schematic"
    }
    set handle [open $netlist r]
    set text [read $handle]
    close $handle
    if {[string first "IS MISSING" $text] >= 0} {
        error "xschem did not find every symbol of $schematic"
    }
    return $text
}

# Element lines of a netlist, without comments and dot lines
proc elements {text} {
    set lines {}
    foreach line [split $text \n] {
        if {$line eq "" || [string match {[*.]*} $line]} continue
        lappend lines $line
    }
    return $lines
}

proc subckt_line {text cell} {
    foreach line [split $text \n] {
        if {[string match ".subckt $cell *" $line]} {
            return $line
        }
    }
    error "no .subckt line for $cell"
}

# A refused description

foreach {cell body pattern} {
    sch_unknown_kind {
        ports {A in Y out VSS inout}
        instances {
            M1 {nfet D Y G A S VSS B VSS w 1 l 0.13}
            M2 {nmos D Y G A S VSS B VSS w 1 l 0.13}
        }
    } "*unknown instance kind 'nfet'*"
    sch_unknown_pin {
        ports {A in Y out VSS inout}
        instances {
            M1 {nmos D Y G A S VSS B VSS W VSS w 1 l 0.13}
            M2 {nmos D Y G A S VSS B VSS w 1 l 0.13}
        }
    } "*M1 (nmos) has no pin or parameter 'W'*"
    sch_missing_port {
        ports {A in VSS inout}
        instances {
            M1 {nmos D Y G A S VSS B VSS w 1 l 0.13}
        }
    } "*net Y reaches only M1.D*ports list*"
    sch_open_pin {
        ports {A in Y out VSS inout}
        instances {
            M1 {nmos D Y G A S VSS w 1 l 0.13}
            M2 {nmos D Y G A S VSS B VSS w 1 l 0.13}
        }
    } "*M1: pin B has no net*"
    sch_bus_width {
        ports {T[2:0] in C inout VSS inout}
        instances {
            CU[3:0] {cmim PLUS C MINUS T[2:0] w 2.58 l 2.58}
            M1 {nmos D VSS G VSS S VSS B VSS w 1 l 0.13}
        }
    } "*CU\\\[3:0\\\]: pin MINUS is 1 wide on 4 instances*T\\\[2:0\\\] is 3*"
    sch_case {
        ports {A in Y out VSS inout}
        instances {
            M1 {nmos D Y G A S VSS B VSS w 1 l 0.13}
            M2 {nmos D Y G A S vss B VSS w 1 l 0.13}
        }
    } "*nets VSS and vss differ only in case*"
    tb_sch_attribute {
        instances {
            VA {vsource P A M 0 value 1}
            RA {rppd P A M 0 w 0.5 l 1}
            SIM {code text {
.control
print @value
.endc
}}
        }
    } "*SIM: xschem would replace @value*"
} {
    test schematic_refuses_$cell [list apply {{cell body pattern scratch} {
        nr::schematic::cell $cell $body
        set out $scratch/refused/$cell
        expect_error $pattern {nr::schematic::write $cell $out}
        set written [files_in $out]
        if {[llength $written]} {
            error "wrote $written"
        }
    }} $cell $body $pattern $scratch]
}

# The example inverter: two devices, sizes as described, pins in port order

test schematic_nr_inv_netlist {
    nr::schematic::write nr_inv $scratch/nr_inv
    set text [export_netlist $scratch/nr_inv/nr_inv.sch 1]
    expect_equal ".subckt nr_inv A Y VDD VSS" [subckt_line $text nr_inv] ".subckt line"
    set devices [elements $text]
    expect_equal 2 [llength $devices] "device count"
    set found {}
    foreach line $devices {
        if {![regexp {^(X\S+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos) w=([0-9.]+)u l=([0-9.]+)u ng=([0-9]+) m=1$} \
                $line -> name drain gate source bulk model w l ng]} {
            error "unparsed line '$line'"
        }
        dict set found $name [list $drain $gate $source $bulk $model [expr {$w + 0.0}] [expr {$l + 0.0}] $ng]
    }
    expect_equal {Y A VSS VSS sg13_lv_nmos 0.3 0.13 1} [dict get $found XMN] "XMN"
    expect_equal {Y A VDD VDD sg13_lv_pmos 0.6 0.13 1} [dict get $found XMP] "XMP"
}

# The .subckt line follows the ports list, not the sides of the symbol

test schematic_port_order {
    nr::schematic::cell sch_port_order {
        ports {Y out VSS inout A in VDD inout}
        instances {
            MN {nmos D Y G A S VSS B VSS w 0.5 l 0.13}
            MP {pmos D Y G A S VDD B VDD w 1 l 0.13}
        }
    }
    nr::schematic::write sch_port_order $scratch/port_order
    set text [export_netlist $scratch/port_order/sch_port_order.sch 1]
    expect_equal ".subckt sch_port_order Y VSS A VDD" [subckt_line $text sch_port_order] ".subckt line"
}

# A bussed array of four MIM capacitors is four instances

test schematic_cmim_array {
    nr::schematic::cell sch_cmim_array {
        ports {C inout VSS inout}
        instances {
            CU[3:0] {cmim PLUS C MINUS VSS w 2.58 l 2.58}
        }
    }
    nr::schematic::write sch_cmim_array $scratch/cmim_array
    set text [export_netlist $scratch/cmim_array/sch_cmim_array.sch 1]
    set devices [elements $text]
    expect_equal 4 [llength $devices] "instance count"
    foreach line $devices index {3 2 1 0} {
        expect_equal "XCU\[$index\] C VSS cap_cmim w=2.58e-6 l=2.58e-6 m=1" $line "instance $index"
    }
}

# A testbench: a plain deck with its subcircuit, and the code block's text
# unchanged through xschem's quoting

test schematic_bench_deck {
    set code {.control
tran 10p 4n
meas tran tpd TRIG v(in) VAL=0.6 RISE=1 TARG v(out) VAL=0.6 FALL=1
echo "quoted { braces } and a \backslash\\ and $variable" > /dev/null
let bracketed = {vdd/2}
print @n.xu1.xmn.nsg13_lv_nmos[ids]
.endc}
    nr::schematic::write nr_inv $scratch/bench
    nr::schematic::cell tb_sch_bench [list instances [list \
        VSUP {vsource P VDD M 0 value 1.2} \
        VIN {vsource P IN M 0 value {PULSE(0 1.2 0 100p 100p 1n 2n)}} \
        U1 {nr_inv A IN Y OUT VDD VDD VSS 0} \
        CL {capacitor P OUT M 0 value 10f} \
        RL {resistor P OUT M 0 value 100k} \
        SIM [list code text \n$code\n]]]
    nr::schematic::write tb_sch_bench $scratch/bench
    if {[file exists $scratch/bench/tb_sch_bench.sym]} {
        error "a symbol was written for a testbench"
    }
    set text [export_netlist $scratch/bench/tb_sch_bench.sch 0]
    if {![string match "\\**" [lindex [split $text \n] 0]]} {
        error "the first line is not a title"
    }
    if {![regexp {\*\*\*\* begin user architecture code\n\n(.*)\n\n\*\*\*\* end user architecture code} $text -> exported]} {
        error "no code block in the deck"
    }
    expect_equal $code $exported "code block"
    expect_equal ".subckt nr_inv A Y VDD VSS" [subckt_line $text nr_inv] "subcircuit"
    if {[lsearch -exact [elements $text] "XU1 IN OUT VDD 0 nr_inv"] < 0} {
        error "no XU1 line in the deck"
    }
    if {[lsearch -exact [elements $text] "RL OUT 0 100k m=1"] < 0} {
        error "no RL line in the deck"
    }
}
