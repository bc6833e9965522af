* ninramp_clock stand-in that leaves CLK undriven

.subckt ninramp_clock vdd vss ictl en trim5 trim4 trim3 trim2 trim1 trim0 clk
Bsupply vdd vss I = v(en, vss) > v(vdd, vss) / 2 ? stub_idd_on : stub_idd_off
Victl vdd ictl 0.5

* the core's watchdog output, which the bench counts, never rises
XXCORE vss stub_core
.ends

.subckt stub_core vss
Rwd wd vss 1k
.ends
