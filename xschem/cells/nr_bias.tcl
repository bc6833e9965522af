# Bias: Icontrol into two reference units, each above a replica of one pair
# device with its gate at VREF1, so that each tail rail sees the tails' own
# drain voltage and current density
#
# A small PMOS on the gate of rail A gives the watchdog a current in
# proportion to Icontrol.
#
# With EN low the rails are pulled to VDD, the reference branches are opened
# and ICTL is held at VSS, so the user's sink draws nothing from VDD.

set sizes [nr::schematic::sizes]
set pair [dict get $sizes pair]
set tail [dict get $sizes tail]

set instances {XINV {nr_inv A EN Y ENB VDD VDD VSS VSS}}
foreach rail {A B} {
    lappend instances MREF$rail [list pmos D X$rail G RAIL$rail S VDD B VDD \
        w [dict get $tail w] l [dict get $tail l] ng [dict get $tail nf]]
    lappend instances MREP$rail [list pmos D RAIL$rail G VREF1 S X$rail B VDD \
        w [dict get $pair w] l [dict get $pair l] ng [dict get $pair nf]]
    lappend instances MON$rail [list nmos D RAIL$rail G EN S ICTL B VSS w 2 l 0.13]
    lappend instances MOFF$rail [list pmos D RAIL$rail G EN S VDD B VDD w 0.6 l 0.13]
}
# the watchdog's current, from the gate of rail A
set watchdog [dict get $sizes watchdog]
lappend instances MWD [list pmos D IWD G RAILA S VDD B VDD w [dict get $watchdog w] l [dict get $watchdog l]]
lappend instances MCLAMP {nmos D ICTL G ENB S VSS B VSS w 2 l 0.13}

nr::schematic::cell nr_bias [list \
    ports {VDD inout VSS inout ICTL inout EN in ENB out VREF1 in RAILA out RAILB out IWD inout} \
    instances $instances]
