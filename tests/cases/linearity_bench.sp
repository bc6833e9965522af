* ninramp linearity bench on a stand-in clock
.param vdd=1.2
.param ictl=40u enable=1 b0=1 b1=0 b2=0 b3=1 b4=1 b5=0
Vvdd vdd 0 {vdd}
Iictl ictl 0 {ictl}
Cictl ictl 0 1p
Rictl ictl 0 100meg
Ven en 0 PWL(0 0 50n 0 50.2n {vdd*enable})
Vt0 t0 0 {vdd*b0}
Vt1 t1 0 {vdd*b1}
Vt2 t2 0 {vdd*b2}
Vt3 t3 0 {vdd*b3}
Vt4 t4 0 {vdd*b4}
Vt5 t5 0 {vdd*b5}
Cload clk 0 1p
xxdut vdd 0 ictl en t5 t4 t3 t2 t1 t0 clk ninramp_clock
.include linearity_stub.sp
.include stub.param
.include linearity.ctl
.end
