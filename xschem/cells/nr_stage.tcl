# One ramp stage: tail, pair, stage capacitor with its binary trim, discharge
# switch and comparator against VREF2
#
# C0 and every trim bit are built from equal cap_cmim units. Each bit's
# bottom-plate switch is made of one unit switch per capacitor unit, so its
# on-resistance and off-state junction scale with the bit's weight.

set sizes [nr::schematic::sizes]
set pair [dict get $sizes pair]
set tail [dict get $sizes tail]
set switch [dict get $sizes switch]
set capacitor [dict get $sizes capacitor]
set side [dict get $capacitor unit_side]
set last_unit [expr {[dict get $capacitor c0_units] - 1}]

set instances [subst {
    MTAIL {pmos D SRC G BIAS S VDD B VDD w [dict get $tail w] l [dict get $tail l] ng [dict get $tail nf]}
    M1 {pmos D C G VREF1 S SRC B VDD w [dict get $pair w] l [dict get $pair l] ng [dict get $pair nf]}
    M2 {pmos D VSS G PREV S SRC B VDD w [dict get $pair w] l [dict get $pair l] ng [dict get $pair nf]}
    M3 {nmos D C G G S VSS B VSS w [dict get $switch w] l [dict get $switch l] ng [dict get $switch nf]}
    C0\[$last_unit:0\] {cmim PLUS C MINUS VSS w $side l $side}
    XCMP {nr_cmp INP C INM VREF2 BIAS BIAS EN EN ENB ENB OUT CMP OUTB CMPB VDD VDD VSS VSS}
}]

for {set bit 0} {$bit < [dict get $capacitor bits]} {incr bit} {
    set weight [expr {1 << $bit}]
    lappend instances CB$bit\[[expr {$weight - 1}]:0\] \
        [list cmim PLUS C MINUS BOTTOM$bit w $side l $side]
    lappend instances MB$bit \
        [list nmos D BOTTOM$bit G TRIM\[$bit\] S VSS B VSS w [expr {0.3 * $weight}] l 0.13 ng $weight]
}

nr::schematic::cell nr_stage [list \
    ports {VDD inout VSS inout BIAS in VREF1 in VREF2 in PREV in C inout G in TRIM[5:0] in
           CMP out CMPB out EN in ENB in} \
    instances $instances]
