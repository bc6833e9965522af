# One ramp stage: tail, pair, discharge switch and comparator against VREF2
#
# The stage capacitor with its binary trim is not here: all four stages
# share one laid-out array, nr_caparray_stage, which nr_core instantiates on
# the ramp nodes C1 to C4.

set sizes [nr::schematic::sizes]
set pair [dict get $sizes pair]
set tail [dict get $sizes tail]
set switch [dict get $sizes switch]

set instances [subst {
    MTAIL {pmos D SRC G BIAS S VDD B VDD w [dict get $tail w] l [dict get $tail l] ng [dict get $tail nf]}
    M1 {pmos D C G VREF1 S SRC B VDD w [dict get $pair w] l [dict get $pair l] ng [dict get $pair nf]}
    M2 {pmos D VSS G PREV S SRC B VDD w [dict get $pair w] l [dict get $pair l] ng [dict get $pair nf]}
    M3 {nmos D C G G S VSS B VSS w [dict get $switch w] l [dict get $switch l] ng [dict get $switch nf]}
    XCMP {nr_cmp INP C INM VREF2 BIAS BIAS EN EN ENB ENB OUT CMP OUTB CMPB VDD VDD VSS VSS}
}]

nr::schematic::cell nr_stage [list \
    ports {VDD inout VSS inout BIAS in VREF1 in VREF2 in PREV in C inout G in
           CMP out CMPB out EN in ENB in} \
    instances $instances]
