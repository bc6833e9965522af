# Watchdog: sets the preset latch when no discharge of C1 has started for
# about 2.5 nominal periods
#
# IWD is a current in proportion to Icontrol from a branch of nr_bias, and
# charges the watchdog capacitor W, built from units of the stage capacitor.
# W is cleared by a short pulse at each rising edge of DIS1, never by its
# level, since DIS1 stays high in a slow state with C3 between VREF2 and
# VREF1. It is held clear while HOLD is high. WD rises once W passes the
# threshold of the first inverter, about half the supply.
#
# The pulse is DIS1 and the inverse of DIS1 after three slow inverters, a
# few nanoseconds, long enough for the clear switch to empty W.

set sizes [nr::schematic::sizes]
set watchdog [dict get $sizes watchdog]
set side [dict get $sizes capacitor unit_side]
set last_unit [expr {[dict get $watchdog units] - 1}]

nr::schematic::cell nr_watchdog [subst {
    ports {IWD inout DIS1 in HOLD in WD out VDD inout VSS inout}
    instances {
        CWD\[$last_unit:0\] {cmim PLUS IWD MINUS VSS w $side l $side}
        XDELAY1 {nr_slowinv A DIS1 Y DA VDD VDD VSS VSS}
        XDELAY2 {nr_slowinv A DA Y DB VDD VDD VSS VSS}
        XDELAY3 {nr_slowinv A DB Y DC VDD VDD VSS VSS}
        XPULSE {nr_nand2 A DIS1 B DC Y PULSEB VDD VDD VSS VSS}
        XPULSEI {nr_inv A PULSEB Y PULSE VDD VDD VSS VSS}
        MCLEAR {nmos D IWD G PULSE S VSS B VSS w 2 l 0.13}
        MHOLD {nmos D IWD G HOLD S VSS B VSS w 2 l 0.13}
        XSENSE {nr_inv A IWD Y WDB VDD VDD VSS VSS}
        XOUT {nr_inv A WDB Y WD VDD VDD VSS VSS}
    }
}]
