* ninramp_clock stand-in for the linearity and supply benches, from ideal sources
*
* With I the current sunk from ICTL, read through Victl, the ring runs at
*   f = (I / (2 stub_vref stub_ctot) + stub_f0) x (1 + stub_kv (VDD - 1.2))
*       x (1 + stub_kq u^2 + stub_kc u^3),  u = I / 1 uA - stub_i0
* and stops stub_life us after EN where I is above stub_istop uA or VDD is
* below stub_vmin. The trim inputs are not used.

.subckt ninramp_clock vdd vss ictl en trim5 trim4 trim3 trim2 trim1 trim0 clk
Victl vdd ictl 0.5
Bon on vss V = 0.5 * (1 + tanh((v(en, vss) - v(vdd, vss) / 2) / 0.01))
Bictl ictl_ua vss V = i(Victl) * 1e6
Bu u vss V = v(ictl_ua) - stub_i0

* age in microseconds and phase in cycles, each a current into 1 F, held at 0 while EN is low;
* the frequency in MHz
Bage vss age I = v(on) * 1e6 - (1 - v(on)) * v(age)
Cage age vss 1
Bmhz mhz vss V = (v(ictl_ua) * 1e-6 / (2 * stub_vref * stub_ctot) + stub_f0) * 1e-6
+ * (1 + stub_kv * (v(vdd, vss) - 1.2)) * (1 + (stub_kq + stub_kc * v(u)) * v(u) * v(u))
+ * (1 - ((v(ictl_ua) > stub_istop) || (v(vdd, vss) < stub_vmin)) * (v(age) > stub_life))
Bphase vss phase I = v(on) * v(mhz) * 1e6 - (1 - v(on)) * v(phase)
Cphase phase vss 1

* CLK starts low and rises at phase 1/4 of each cycle
Bclk clk vss V = v(vdd, vss) / 2 * (1 + tanh(50 * -cos(2 * pi * v(phase))))
.ends
