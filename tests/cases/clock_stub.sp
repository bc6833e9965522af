* ninramp_clock stand-in from ideal sources

.subckt ninramp_clock vdd vss ictl en trim5 trim4 trim3 trim2 trim1 trim0 clk
Bon on vss V = 0.5 * (1 + tanh((v(en, vss) - v(vdd, vss) / 2) / 0.01))
Bcode code vss V = 32 * (v(trim5, vss) > v(vdd, vss) / 2) + 16 * (v(trim4, vss) > v(vdd, vss) / 2)
+ + 8 * (v(trim3, vss) > v(vdd, vss) / 2) + 4 * (v(trim2, vss) > v(vdd, vss) / 2)
+ + 2 * (v(trim1, vss) > v(vdd, vss) / 2) + (v(trim0, vss) > v(vdd, vss) / 2)

* age in microseconds and phase in cycles, each a current into 1 F, held at 0 while EN is low;
* EN switches them through a tanh, since a step stops ngspice at a tight reltol. The phase
* starts stub_delay after EN and runs (I / 40 uA)^stub_p times faster, I the pin current.
Bage vss age I = v(on) * 1e6 - (1 - v(on)) * v(age)
Cage age vss 1
Bphase vss phase I = v(on) * stub_f / (stub_a + v(code)) * (1 + stub_tc * (temper - 27))
+ * (1 + stub_settle * exp(-v(age) / stub_tau)) * (v(age) > stub_delay) * (v(age) < stub_life)
+ * pwr(max(i(victl), 1n) / 40u, stub_p) - (1 - v(on)) * v(phase)
Cphase phase vss 1

* CLK starts low, is high for 1/2 - asin(stub_d) / pi of a cycle and swings to stub_top of VDD
Bclk clk vss V = stub_top * v(vdd, vss) / 2 * (1 + tanh((sin(2 * pi * v(phase)) > 0 ? stub_rise : stub_fall)
+ * (-cos(2 * pi * v(phase)) - stub_d)))

* supply: the ICTL current and a fixed current for each state of EN
Bsupply vdd vss I = v(on) * stub_idd_on + (1 - v(on)) * stub_idd_off
Victl vdd ictl 0.5

* the core's watchdog output, which the bench counts, pulses once at stub_wd_at
XXCORE vss stub_core
.ends

.subckt stub_core vss
Vwd wd vss PULSE(0 1.2 {stub_wd_at} 1n 1n 5n 1)
.ends
