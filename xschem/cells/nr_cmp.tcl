# Comparator: OUT is high while INP is above INM
#
# PMOS input pair for the 0.12 V common mode, NMOS mirror load, then a
# common-source NMOS and two inverters. The tail and the second stage are
# fed from the stage's tail rail, so the current follows Icontrol.

set sizes [nr::schematic::sizes]
set tail [dict get $sizes tail]
set ratio [expr {[dict get $sizes bias comparator_current] / ([dict get $sizes bias icontrol] / 2.0)}]
# on the 5 nm grid
set tail_w [expr {round([dict get $tail w] * $ratio * 200) / 200.0}]
set tail_nf [expr {max(1, int(round([dict get $tail nf] * $ratio)))}]

nr::schematic::cell nr_cmp [subst {
    ports {INP in INM in BIAS in EN in ENB in OUT out OUTB out VDD inout VSS inout}
    instances {
        MTAIL {pmos D SRC G BIAS S VDD B VDD w $tail_w l [dict get $tail l] ng $tail_nf}
        MINP {pmos D DA G INP S SRC B VDD w 8 l 1 ng 2}
        MINM {pmos D DB G INM S SRC B VDD w 8 l 1 ng 2}
        MDIODE {nmos D DA G DA S VSS B VSS w 2 l 1}
        MMIRROR {nmos D DB G DA S VSS B VSS w 2 l 1}
        MOFF1 {nmos D DB G ENB S VSS B VSS w 0.3 l 0.13}
        MLOAD {pmos D O1 G BIAS S VDD B VDD w 5 l 1}
        MGAIN {nmos D O1 G DB S VSS B VSS w 1 l 0.13}
        MOFF2 {pmos D O1 G EN S VDD B VDD w 0.3 l 0.13}
        XI1 {nr_inv A O1 Y OUT VDD VDD VSS VSS}
        XI2 {nr_inv A OUT Y OUTB VDD VDD VSS VSS}
    }
}]
