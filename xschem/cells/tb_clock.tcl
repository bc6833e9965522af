# Clock testbench: EN rises, the trim search runs, then the trimmed clock
# drives 1 pF; the measurement is bench/clock.ctl
#
# At ss and 0 C the operating point went singular in the VREF string with
# some orderings of the netlist; nodesets on VREF1 and VREF2 settle it. A
# 1 TOhm shunt on every node (rshunt) settled it too, and was dropped because
# transients stopped on a time step too small with it as without it.
#
# A 0.1 fF capacitor on every node (cshunt) let two mismatch samples through
# that had stopped on a time step too small with Gear. Others stopped all the
# same until the tolerances of bench/clock.ctl were relaxed, so it helps and
# does not cure. A node of the layout will carry far more than 0.1 fF.
#
# The user's sink on ICTL is an NMOS mirror of 16/4 um from an ideal 40 uA,
# as a user would build it. With an ideal source on the pin, and 1 pF and
# 100 MOhm beside it, transients stopped on a time step too small in about
# one mismatch sample in ten, each time blamed on ICTL.

set handle [open [file join $nr::schematic::root bench clock.ctl] r]
set control [read -nonewline $handle]
close $handle

nr::schematic::cell tb_clock [list \
    ports {} \
    instances [list \
        VVDD {vsource P VDD M 0 value {{vdd}}} \
        IREF {isource P 0 M NREF value {{ictl}}} \
        MREF {nmos D NREF G NREF S 0 B 0 w 16 l 4 ng 4} \
        MSINK {nmos D ICTL G NREF S 0 B 0 w 16 l 4 ng 4} \
        VEN {vsource P EN M 0 value {PWL(0 0 50n 0 50.2n {vdd*enable})}} \
        VT5 {vsource P T[5] M 0 value {{vdd*b5}}} \
        VT4 {vsource P T[4] M 0 value {{vdd*b4}}} \
        VT3 {vsource P T[3] M 0 value {{vdd*b3}}} \
        VT2 {vsource P T[2] M 0 value {{vdd*b2}}} \
        VT1 {vsource P T[1] M 0 value {{vdd*b1}}} \
        VT0 {vsource P T[0] M 0 value {{vdd*b0}}} \
        CLOAD {capacitor P CLK M 0 value 1p} \
        XDUT {ninramp_clock VDD VDD VSS 0 ICTL ICTL EN EN TRIM[5:0] T[5:0] CLK CLK} \
        MODELS {code text {.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.param ictl=40u enable=1 b0=1 b1=0 b2=0 b3=1 b4=1 b5=0
.nodeset v(XXDUT.VREF1)=0.4 v(XXDUT.VREF2)=0.12
.option cshunt=1e-16}} \
        MEASURE [list code text $control]]]
