# Oscillator core: four stages, their capacitor array, the discharge logic
# and the preset latch
#
# The four stage capacitors with their binary trim are one laid-out array,
# nr_caparray_stage, whose netlist comes from its layout: signoff simulates
# our merged extraction of it inside this schematic.
#
# Stage k's comparator is high while C(k) is above VREF2. The discharge of
# C(i) runs from the VREF2 crossing of ramp i+2 to that of ramp i+3, so
# dis(i) = cmp(i+2) and not cmp(i+3).
#
# The preset latch is set by EN low or by the watchdog. While it is set, C1 to C3 are
# discharged, C4 is pulled up hard until the release gate trips and then held
# by a keeper of well under a microamp. It clears only with EN high, C1 to C3
# below VREF2, and C4 above VREF2 by its comparator and above about 0.5 V by
# the release gate. Asking for cmp(4) also holds the preset until the
# comparators are biased after EN rises.
#
# The watchdog is held clear from the latch's second output, so that WD,
# which falls as soon as its capacitor empties, stays high until the latch
# has flipped. Held clear by PRESET itself, the latch let go again within a
# nanosecond in the recovery bench's state with C4 at 0.14 V.

set instances {}
foreach stage {1 2 3 4} {
    set previous [expr {$stage == 1 ? 4 : $stage - 1}]
    set rail [expr {$stage % 2 ? "RAILA" : "RAILB"}]
    lappend instances XS$stage [list nr_stage VDD VDD VSS VSS BIAS $rail VREF1 VREF1 VREF2 VREF2 \
        PREV C$previous C C$stage G G$stage \
        CMP CMP$stage CMPB CMPB$stage EN EN ENB ENB]
}

lappend instances XARRAY {nr_caparray_stage C1 C1 C2 C2 C3 C3 C4 C4
    TRIM0 TRIM[0] TRIM1 TRIM[1] TRIM2 TRIM[2] TRIM3 TRIM[3] TRIM4 TRIM[4] TRIM5 TRIM[5] VSS VSS}

# discharge logic, each into its switch through a gate and an inverter
foreach stage {1 2 3 4} {
    set set_by [expr {($stage + 1) % 4 + 1}]
    set cleared_by [expr {($stage + 2) % 4 + 1}]
    set dis [expr {$stage in {1 3} ? "DIS$stage" : "D$stage"}]
    lappend instances XDIS$stage [list nr_nor2 A CMPB$set_by B CMP$cleared_by Y $dis VDD VDD VSS VSS]
    if {$stage < 4} {
        lappend instances XHOLD$stage [list nr_nor2 A $dis B PRESET Y GB$stage VDD VDD VSS VSS]
    } else {
        lappend instances XHOLD$stage [list nr_nand2 A $dis B PRESETB Y GB$stage VDD VDD VSS VSS]
    }
    lappend instances XDRIVE$stage [list nr_inv A GB$stage Y G$stage VDD VDD VSS VSS]
}

# preset latch and its clear condition
lappend instances \
    XWATCH {nr_watchdog IWD IWD DIS1 DIS1 HOLD HOLD WD WD VDD VDD VSS VSS} \
    XSET {nr_nor2 A ENB B WD Y SETB VDD VDD VSS VSS} \
    XLOW {nr_nor3 A CMP1 B CMP2 C CMP3 Y LOW VDD VDD VSS VSS} \
    XRELEASE {nr_level IN C4 EN PRESET Y BELOW VDD VDD VSS VSS} \
    XABOVE {nr_inv A BELOW Y ABOVE VDD VDD VSS VSS} \
    XCLEAR {nr_nand4 A EN B LOW C ABOVE D CMP4 Y CLEARB VDD VDD VSS VSS} \
    XLATCH1 {nr_nand2 A SETB B HELD Y PRESET VDD VDD VSS VSS} \
    XLATCH2 {nr_nand2 A CLEARB B PRESET Y HELD VDD VDD VSS VSS} \
    XPRESETB {nr_inv A PRESET Y PRESETB VDD VDD VSS VSS} \
    XWDHOLD {nr_inv A HELD Y HOLD VDD VDD VSS VSS} \
    XPULL {nr_nand2 A PRESET B BELOW Y PULLB VDD VDD VSS VSS} \
    MPULL {pmos D C4 G PULLB S VDD B VDD w 1 l 0.13} \
    MKEEP {pmos D C4 G PRESETB S VDD B VDD w 0.3 l 8}

nr::schematic::cell nr_core [list \
    ports {VDD inout VSS inout RAILA in RAILB in VREF1 in VREF2 in EN in ENB in IWD inout
           TRIM[5:0] in DIS1 out DIS3 out} \
    instances $instances]
