* ninramp_clock stand-in from ideal sources, with one code's frequency scaled

.subckt ninramp_clock vdd vss ictl en trim5 trim4 trim3 trim2 trim1 trim0 clk
Bon on vss V = 0.5 * (1 + tanh((v(en, vss) - v(vdd, vss) / 2) / 0.01))
Bcode code vss V = 32 * (v(trim5, vss) > v(vdd, vss) / 2) + 16 * (v(trim4, vss) > v(vdd, vss) / 2)
+ + 8 * (v(trim3, vss) > v(vdd, vss) / 2) + 4 * (v(trim2, vss) > v(vdd, vss) / 2)
+ + 2 * (v(trim1, vss) > v(vdd, vss) / 2) + (v(trim0, vss) > v(vdd, vss) / 2)

* f = stub_f / (stub_a + code), times stub_scale at code stub_at. lag follows the code with a
* time constant of stub_lag; after a switch of n codes f is stub_kick n higher and settles with
* it, and at code stub_late_at it turns stub_late_scale times only once lag is within
* stub_late_band of the code.
Rlag code lag {stub_lag / 1p}
Clag lag vss 1p
Bplant plant vss V = (1 + (stub_scale - 1) * (abs(v(code) - stub_at) < 0.5))
+ * (1 + stub_kick * abs(v(code) - v(lag)))
+ * (1 + (stub_late_scale - 1) * (abs(v(code) - stub_late_at) < 0.5) * (abs(v(code) - v(lag)) < stub_late_band))

* age in microseconds and phase in cycles, each a current into 1 F, held at 0 while EN is low;
* EN switches them through a tanh, since a step stops ngspice at a tight reltol
Bage vss age I = v(on) * 1e6 - (1 - v(on)) * v(age)
Cage age vss 1
Bphase vss phase I = v(on) * stub_f / (stub_a + v(code)) * v(plant) * (v(age) < stub_life)
+ - (1 - v(on)) * v(phase)
Cphase phase vss 1

* CLK starts low, and is high for half of each cycle
Bclk clk vss V = v(vdd, vss) / 2 * (1 + tanh(stub_edge * -cos(2 * pi * v(phase))))

* the bench sinks ICTL from VDD
Victl vdd ictl 0.5

* the core's watchdog output, which the bench counts, pulses once at stub_wd_at
XXCORE vss stub_core
.ends

.subckt stub_core vss
Vwd wd vss PULSE(0 1.2 {stub_wd_at} 1n 1n 5n 1)
.ends
