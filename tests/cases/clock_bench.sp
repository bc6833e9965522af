* ninramp clock bench on a stand-in clock
.param vdd=1.2
.param ictl=@ICONTROL@ enable=1 b0=1 b1=0 b2=0 b3=1 b4=1 b5=0
Vvdd vdd 0 {vdd}

* the user's mirror: its input on a 1 Ohm resistor, its output gain
* stub_g0 at 40 uA, falling by stub_g1 for each 20 uA more
Iref 0 nref {ictl}
Rref nref 0 1
Bsink nsink 0 I = v(nref) * (stub_g0 + stub_g1 * (v(nref) / 40u - 1) * 2)
Vpin ictl nsink 0

Ven en 0 PWL(0 0 50n 0 50.2n {vdd*enable})
Vt0 t0 0 {vdd*b0}
Vt1 t1 0 {vdd*b1}
Vt2 t2 0 {vdd*b2}
Vt3 t3 0 {vdd*b3}
Vt4 t4 0 {vdd*b4}
Vt5 t5 0 {vdd*b5}
Cload clk 0 1p
xxdut vdd 0 ictl en t5 t4 t3 t2 t1 t0 clk ninramp_clock
.include clock_stub.sp
.include stub.param
.include clock.ctl
.end
