v {xschem version=3.4.7 file_version=1.2
* Symbol of nr_caparray_stage, the laid-out stage array (layout/primitives/nr_caparray.tcl).
* It has no description in xschem/cells, so xschem/draw.tcl does not draw it. It is a
* primitive: xschem writes the instance line only, and the
* netlist of the array comes from its layout (signoff's cell, or build/netlist for checks).
* The pins are in the order of the array's .subckt line.
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=C1 dir=inout}
T {C1} 75 -40 0 1 0.2 0.2 {vcenter=true}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=C2 dir=inout}
T {C2} 75 -20 0 1 0.2 0.2 {vcenter=true}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=C3 dir=inout}
T {C3} 75 0 0 1 0.2 0.2 {vcenter=true}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=C4 dir=inout}
T {C4} 75 20 0 1 0.2 0.2 {vcenter=true}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=TRIM0 dir=in}
T {TRIM0} -75 -60 0 0 0.2 0.2 {vcenter=true}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=TRIM1 dir=in}
T {TRIM1} -75 -40 0 0 0.2 0.2 {vcenter=true}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=TRIM2 dir=in}
T {TRIM2} -75 -20 0 0 0.2 0.2 {vcenter=true}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=TRIM3 dir=in}
T {TRIM3} -75 0 0 0 0.2 0.2 {vcenter=true}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=TRIM4 dir=in}
T {TRIM4} -75 20 0 0 0.2 0.2 {vcenter=true}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=TRIM5 dir=in}
T {TRIM5} -75 40 0 0 0.2 0.2 {vcenter=true}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=VSS dir=inout}
T {VSS} 75 40 0 1 0.2 0.2 {vcenter=true}
T {@symname} 0 125 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -140 0 0 0.2 0.2 {}
