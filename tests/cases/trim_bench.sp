* ninramp trim bench on a stand-in clock
.param vdd=1.2
.param ictl=@ICONTROL@ b0=1 b1=0 b2=0 b3=1 b4=1 b5=0
VVDD VDD 0 {vdd}
IICTL ICTL 0 {ictl}
VEN EN 0 PWL(0 0 50n 0 50.2n {vdd})
VT5 T5 0 {vdd*b5}
VT4 T4 0 {vdd*b4}
VT3 T3 0 {vdd*b3}
VT2 T2 0 {vdd*b2}
VT1 T1 0 {vdd*b1}
VT0 T0 0 {vdd*b0}
CLOAD CLK 0 1p
XXDUT VDD 0 ICTL EN T5 T4 T3 T2 T1 T0 CLK ninramp_clock
.include trim_stub.sp
.include stub.param
.include trim.ctl
.end
