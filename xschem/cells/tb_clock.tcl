# Clock testbench: EN rises, the trim search runs, then the trimmed clock
# drives 1 pF; the measurement is bench/clock.ctl
#
# At ss and 0 C the operating point went singular in the VREF string with
# some orderings of the netlist; nodesets on VREF1 and VREF2 settle it. A
# 1 TOhm shunt on every node (rshunt) settled it too, but with the shunt
# transients stopped on a time step too small, in 14 of 33 runs with the
# trapezoidal rule and now and then with Gear, and a run that stopped so
# went through once the shunt was taken out.
#
# A 0.1 fF capacitor on every node (cshunt) keeps the nodes that hold only
# device terminals from stopping a transient on a time step too small; two
# mismatch samples that stopped so with Gear went through with it. A node
# of the layout will carry far more than 0.1 fF of wiring.
#
# The user's sink on ICTL is an NMOS mirror of 16/4 um from an ideal 40 uA.
# An ideal source on ICTL, reached only through the bias switches, let a
# Newton step drive the pin below ground, and with it transients stopped on a
# time step too small in one mismatch sample in ten even with a real sink's
# 1 pF and 100 MOhm beside it.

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
