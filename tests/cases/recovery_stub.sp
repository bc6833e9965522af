* ninramp_clock stand-in for the recovery bench, from ideal sources
*
* The stage capacitors run the single-ramp cycle at stub_f x Icontrol / 40 uA:
* each is at 0.6 V (above VREF1 = 0.4 V) for three eighths of a period
* centred on its own phase and at 0.1 V otherwise, so that the states walk
* 8 9 1 3 2 6 4 12. From the start of the run, or from the EN pulse, all
* four are held at 0.6 V, a state outside the cycle, for
*   T = stub_t0 + stub_ti Icontrol / 40 uA
*       + stub_tc (c1_ic + c2_ic + c3_ic + c4_ic) + stub_tl latch_ic in a start case
*       + stub_tp (pulse_width / 20 ns) (pulse_at f - 1) in a pulse case
* microseconds, and the case recovers T after its start. WD rises for 5 ns
* stub_wd microseconds after the start, and in a pulse case only if that
* comes before the end of T. DIS1 rises 0.1 us after the start where
* c2_ic > stub_late. Edges run through tanh, since a step stops ngspice at a
* tight reltol.

.subckt ninramp_clock vdd vss ictl en trim5 trim4 trim3 trim2 trim1 trim0 clk
Victl vdd ictl 0.5
Vref1 vref1 vss 0.4
Vref2 vref2 vss 0.12
Rclk clk vss 1k
Riwd iwd vss 1meg
Rq q vss 1meg
Bdis1 dis1 vss V = 1.2 * (c2_ic > stub_late) * 0.5 * (1 + tanh((time - 0.1u) / 0.1n))
XXLATCH vss stub_latch
XXCORE vss stub_core
.ends

.subckt stub_latch vss
Rqb qb vss 1meg
.ends

.param stub_pulsed = {pulse_at < 0.5 ? 1 : 0}
.param stub_start = {pulse_at < 0.5 ? pulse_at : 0}
.param stub_fr = {stub_f * ictl / 40u}
.param stub_t = {1u * (stub_t0 + stub_ti * ictl / 40u
+ + (1 - stub_pulsed) * (stub_tc * (c1_ic + c2_ic + c3_ic + c4_ic) + stub_tl * latch_ic)
+ + stub_pulsed * stub_tp * (pulse_width / 20n) * (pulse_at * stub_fr - 1))}
.param stub_wdon = {stub_pulsed < 0.5 ? 1 : (stub_wd * 1u < stub_t ? 1 : 0)}

.subckt stub_core vss
* 1 inside the fault window, 0 outside; a window from the start of the run
* opens 1 ns before it, so that it is closed at the operating point
Bhold hold vss V = 0.25 * (1 + tanh((time - stub_start + (1 - stub_pulsed) * 1n) / 0.05n))
+ * (1 - tanh((time - stub_start - stub_t) / 0.05n))
* each capacitor's cycle level, and the fault window over it
Bc1 c1 vss V = 0.6 * v(hold) + (1 - v(hold)) * (0.1 + 0.25 * (1 + tanh(50 * (cos(2 * pi * (stub_fr * time - 2.5 / 8)) - 0.38268))))
Bc2 c2 vss V = 0.6 * v(hold) + (1 - v(hold)) * (0.1 + 0.25 * (1 + tanh(50 * (cos(2 * pi * (stub_fr * time - 4.5 / 8)) - 0.38268))))
Bc3 c3 vss V = 0.6 * v(hold) + (1 - v(hold)) * (0.1 + 0.25 * (1 + tanh(50 * (cos(2 * pi * (stub_fr * time - 6.5 / 8)) - 0.38268))))
Bc4 c4 vss V = 0.6 * v(hold) + (1 - v(hold)) * (0.1 + 0.25 * (1 + tanh(50 * (cos(2 * pi * (stub_fr * time - 0.5 / 8)) - 0.38268))))
Bwd wd vss V = 1.2 * stub_wdon * 0.25 * (1 + tanh((time - stub_start - stub_wd * 1u) / 0.1n)) * (1 - tanh((time - stub_start - stub_wd * 1u - 5n) / 0.1n))
Rpreset preset vss 1meg
Rheld held vss 1meg
.ends
