* ninramp_clock stand-in that leaves CLK undriven

.subckt ninramp_clock vdd vss ictl en trim5 trim4 trim3 trim2 trim1 trim0 clk
Bsupply vdd vss I = v(en, vss) > v(vdd, vss) / 2 ? stub_idd_on : stub_idd_off
Victl vdd ictl 0.5
.ends
