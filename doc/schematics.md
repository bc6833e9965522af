# Schematics

Schematics and symbols are drawn from a Tcl description of each cell, never edited by hand. The description of CELL is xschem/cells/CELL.tcl, and it describes that one cell. xschem/draw.tcl checks it and draws xschem/CELL.sch and xschem/CELL.sym, which are committed. Both files say on their second line which description they come from.

| Command | What it does |
|---|---|
| `make schematics` | draws every description into xschem/ |
| `make schematics-check` | draws them into build/xschem/generated and fails on every committed file that differs or that no description draws |
| `make netlists` | exports each cell with xschem into build/xschem/CELL.spice as a .subckt, and each testbench (a cell named tb_*) into build/bench/CELL.spice as a deck with its subcircuits |
| `xschem --rcfile xschem/xschemrc xschem/CELL.sch` | opens a schematic with the kit's settings and our own symbols |

A netlist rule fails when xschem fails, when the netlist holds `IS MISSING` (a symbol that xschem did not find, for which it still exits 0) and when it holds no device.

## Description

A description is Tcl, sourced by xschem/generate.tcl, so it may compute its instances. The clock's cells read their sizes with `nr::schematic::sizes`, which returns the dictionary of build/sizing/sizes.tcl and fails when `make sizing` has not run.

```tcl
nr::schematic::cell nr_inv {
    ports {A in Y out VDD inout VSS inout}
    instances {
        MN {nmos D Y G A S VSS B VSS w 0.5 l 0.13 ng 1}
        MP {pmos D Y G A S VDD B VDD w 1.0 l 0.13 ng 1}
    }
}
```

`ports` lists each port with its direction, in, out or inout. The order of the list is the pin order of the symbol and of the .subckt line. A testbench has no ports, and every other cell has at least one.

`instances` lists each instance name with its kind, then its pins and parameters as names and values. Every pin takes a net, and nothing else is accepted:

| Kind | Symbol | Pins | Parameters | Netlist name |
|---|---|---|---|---|
| nmos, pmos | sg13g2_pr/sg13_lv_nmos.sym, sg13_lv_pmos.sym | D G S B | w, l in um; ng, 1 when not given | X + name |
| cmim | sg13g2_pr/cap_cmim.sym | PLUS MINUS (the symbol's c0 c1) | w, l in um | X + name |
| rppd | sg13g2_pr/rppd.sym | P M | w, l in um; b, 0 when not given; body, the net of the substrate, sub! when not given | X + name |
| a cell with a description, or with a symbol xschem/CELL.sym | CELL.sym | its ports by name | none | X + name |
| vsource | devices/vsource.sym | P M | value | the name, which begins with V |
| isource | devices/isource.sym | P M, current from P through the source to M | value | the name, which begins with I |
| capacitor | devices/capa.sym | P M | value | the name, which begins with C |
| resistor | devices/res.sym | P M | value | the name, which begins with R |
| code | devices/code_shown.sym | none | text, written into the netlist as given | none |

Every device has m=1. A name NAME[a:b] is an array of |a-b|+1 instances, which xschem writes as separate lines in the order of the range: `CU[88:0] {cmim PLUS C MINUS VSS w 2.58 l 2.58}` becomes XCU[88] down to XCU[0]. Nets and ports may be buses too, NAME[a:b] for a range or NAME[i] for one bit. A pin of an array takes a net as wide as the pin, which every instance shares, or as wide as the pin times the number of instances, which is dealt out in order: `MS[5:0] {nmos D OUT G TRIM[5:0] S VSS B VSS w 1 l 0.13}` puts TRIM[5] on the gate of XMS[5].

A description is refused, and nothing is written, when a kind, pin or parameter is unknown, a pin has no net, a size is not a positive number, a net reaches only one pin and is not a port, a port reaches no pin, two nets or two instance names differ only in case, or a bus is of the wrong width. The text of a code block may not begin with `tcleval(` and may not hold `@word`, both of which xschem would replace; `@device[parameter]` passes unchanged.

## Hazards

The rppd body defaults to the kit's net sub!, which ngspice takes as a node of its own inside every subcircuit, so a cell with rppd names its substrate net (`body VSS`), as nr_vref does.

ngspice reads `v(o[0])` as element 0 of a vector, so a bussed net of a testbench is best given a plain name where the control block measures it.
