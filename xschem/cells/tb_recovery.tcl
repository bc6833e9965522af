# Recovery testbench: the clock starts with EN high from a state set by .ic
# on the four capacitors, the watchdog and both latches, or runs from its
# start state and sees EN low for a short pulse; the cases and their
# measurement are bench/recovery.ctl
#
# Without the .ic the operating point settles with the watchdog capacitor
# at VDD, since its current has no DC path, so every case would start with
# a preset that the watchdog never had to find (design review R17).

nr::schematic::clock_bench tb_recovery recovery {} [dict create \
    VEN {vsource P EN M 0 value {PWL(0 {vdd} {pulse_at} {vdd} {pulse_at+0.1n} 0 {pulse_at+pulse_width} 0 {pulse_at+pulse_width+0.1n} {vdd})}} \
    VT5 {vsource P T[5] M 0 value 0} \
    VT4 {vsource P T[4] M 0 value {{vdd}}} \
    VT3 {vsource P T[3] M 0 value {{vdd}}} \
    VT2 {vsource P T[2] M 0 value 0} \
    VT1 {vsource P T[1] M 0 value 0} \
    VT0 {vsource P T[0] M 0 value {{vdd}}} \
    MODELS {code text {.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.param ictl=40u pulse_at=1 pulse_width=2n
.param c1_ic=0 c2_ic=0 c3_ic=0 c4_ic=0 latch_ic=0
.nodeset v(XXDUT.VREF1)=0.4 v(XXDUT.VREF2)=0.12
.ic v(XXDUT.XXCORE.C1)={c1_ic} v(XXDUT.XXCORE.C2)={c2_ic} v(XXDUT.XXCORE.C3)={c3_ic} v(XXDUT.XXCORE.C4)={c4_ic}
+ v(XXDUT.IWD)=0 v(XXDUT.XXCORE.PRESET)={vdd*latch_ic} v(XXDUT.XXCORE.HELD)={vdd*(1-latch_ic)}
+ v(XXDUT.Q)=0 v(XXDUT.XXLATCH.QB)={vdd}
.option cshunt=1e-16}}]
