# VREF1 and VREF2 from a string of equal rppd units, each tap decoupled by MIM

set sizes [nr::schematic::sizes]
set string [dict get $sizes string]
set units [dict get $string units]

# 2 pF a tap from 16 units of 9 x 9 um (1.5 fF/um2 and 0.16 fF/um of side)
set decoupling_side 9
set decoupling_units [expr {int(ceil([dict get $string decoupling] / \
    (1.5e-15 * $decoupling_side ** 2 + 0.16e-15 * $decoupling_side)))}]

set instances {}
for {set unit 0} {$unit < $units} {incr unit} {
    set bottom [expr {$unit == 0 ? "VSS" : "N$unit"}]
    set top [expr {$unit == $units - 1 ? "VDD" : "N[expr {$unit + 1}]"}]
    foreach {tap name} [list [dict get $string vref2_units] VREF2 [dict get $string vref1_units] VREF1] {
        if {$unit == $tap} {set bottom $name}
        if {$unit + 1 == $tap} {set top $name}
    }
    lappend instances R$unit [list rppd P $top M $bottom w [dict get $string w] l [dict get $string l] body VSS]
}
foreach tap {VREF1 VREF2} {
    lappend instances CD$tap\[[expr {$decoupling_units - 1}]:0\] \
        [list cmim PLUS $tap MINUS VSS w $decoupling_side l $decoupling_side]
}

nr::schematic::cell nr_vref [list \
    ports {VDD inout VSS inout VREF1 out VREF2 out} \
    instances $instances]
