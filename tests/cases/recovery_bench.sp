* ninramp recovery bench on a stand-in clock, wired as the recovery
* testbench of the schematic
.param vdd=1.2
.param ictl=@ICONTROL@ pulse_at=1 pulse_width=2n
.param c1_ic=0 c2_ic=0 c3_ic=0 c4_ic=0 latch_ic=0
VVDD VDD 0 {vdd}
IREF 0 NREF {ictl}
RREF NREF 0 10k
VEN EN 0 PWL(0 {vdd} {pulse_at} {vdd} {pulse_at+0.1n} 0 {pulse_at+pulse_width} 0 {pulse_at+pulse_width+0.1n} {vdd})
VT5 T5 0 0
VT4 T4 0 {vdd}
VT3 T3 0 {vdd}
VT2 T2 0 0
VT1 T1 0 0
VT0 T0 0 {vdd}
CLOAD CLK 0 1p
XXDUT VDD 0 ICTL EN T5 T4 T3 T2 T1 T0 CLK ninramp_clock
.include recovery_stub.sp
.include stub.param
.nodeset v(XXDUT.VREF1)=0.4 v(XXDUT.VREF2)=0.12
.ic v(XXDUT.XXCORE.C1)={c1_ic} v(XXDUT.XXCORE.C2)={c2_ic} v(XXDUT.XXCORE.C3)={c3_ic} v(XXDUT.XXCORE.C4)={c4_ic}
+ v(XXDUT.IWD)=0 v(XXDUT.XXCORE.PRESET)={vdd*latch_ic} v(XXDUT.XXCORE.HELD)={vdd*(1-latch_ic)}
+ v(XXDUT.Q)=0 v(XXDUT.XXLATCH.QB)={vdd}
.include recovery.ctl
.end
