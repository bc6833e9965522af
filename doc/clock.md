# The clock

`ninramp_clock` is the four-stage coupled sawtooth oscillator of A Coupled Sawtooth Oscillator Combining Low Jitter With High Control Linearity (Section II), on the 1.2 V devices of SG13G2. Four capacitors ramp one after another. Each ramp is started gradually by a PMOS pair that compares the previous capacitor with VREF1, so the period is the sum of four ramps to VREF1, T = 2 VREF1 Ctot / Icontrol (eq. 23). This page describes the clock as it is drawn now. Of its layout only the stage array, which holds the four stage capacitors with their trim, exists so far, and the rest is schematic.

| Port | Direction | Meaning |
|---|---|---|
| VDD, VSS | supply | 1.2 V and ground |
| ICTL | input | Icontrol, sunk from the pin by the user. The sizing's 43.95 uA gives 10 MHz at the default code at tt (the clock bench's mirror, fed with 43.95 uA, sinks 44.78 uA from the pin) |
| EN | input | high runs the clock; low stops it, presets the start state and cuts the bias |
| TRIM[5:0] | input | binary trim of every stage capacitor, default code 25 |
| CLK | output | square wave into 1 pF |

The schematics are drawn from the descriptions in xschem/cells (doc/schematics.md), with the sizes that `make sizing` writes (doc/sizing.md). Every device is sg13_lv_nmos, sg13_lv_pmos, cap_cmim or rppd, and `make netlists` fails when an exported cell holds anything else or an m= on one of our own cells (checks/netlist.tcl). The stage array has no schematic of its own. Its symbol (xschem/nr_caparray_stage.sym) is a primitive, and its devices come from the netlist that its layout generator writes (build/netlist/nr_caparray_stage.spice), which the check reads as well. Counted through the hierarchy of build/xschem/ninramp_clock.spice and that netlist, the clock holds 117 NMOS, 107 PMOS, 30 rppd units and 414 MIMs: 34 of 9 x 9 um at the reference taps, 27 units of 2.75 um in the watchdog, and the array's 353 (256 units of 2.75 um, 8 MIMs of 7.15 x 37.0 um and 89 dummies).

## Blocks

| Cell | Contents |
|---|---|
| nr_vref | 30 rppd units of 0.5 x 15.4 um from VDD to VSS, VREF2 after 3 units and VREF1 after 10, each tap decoupled by 17 MIM units of 9 x 9 um (2.09 pF) |
| nr_bias | two branches, one for each tail rail, each a 40/1 um reference unit above a 32/0.5 um replica of M1 with its gate at VREF1; EN switches them to ICTL, and with EN low pulls the rails to VDD and ICTL to VSS |
| nr_stage | 40/1 um tail, pair M1 and M2 of 32/0.5 um (8 fingers each), M3 of 1.5/0.23 um and the comparator. The stage capacitor is in nr_caparray_stage |
| nr_caparray_stage | the drawn array of the four stage capacitors on units of 2.75 um. Each stage has C0 of two MIMs of 7.15 x 37.0 um and one unit (812.5 fF by the kit's model at tt), and six trim bits of 1 to 32 units on joined bottom plates with switches of 1 to 32 fingers of 0.3/0.13 um. 14,874 um2 (doc/primitives.md, Stage array) |
| nr_cmp | PMOS pair of 8/1 um against VREF2 with an 18.205/1 um tail from the stage's rail (10 uA at 43.95 uA of Icontrol), NMOS mirror load, a common-source NMOS with a 5/1 um PMOS load, and two inverters |
| nr_core | the four stages, the stage array, the discharge logic and the preset latch with its release gate, pull-up and keeper |
| nr_outlatch | SR latch of a NOR3 and a NOR2, set by dis(3), reset by dis(1) and held reset while EN is low |
| nr_driver | four inverters, 0.3/0.75 to 6/15 um, into 1 pF |

The pair and the tail are the sizing's choice, nr_pair_l and the 40/1 um unit of nr_mirror1_l, not the nr_pair_m and 20/1 um unit that ninramp architecture (Operating point and budgets) first named: with those the tail has no headroom at 36 uA at ss and 0 C (design review, S2). Rail A feeds stages 1 and 3, rail B stages 2 and 4. nr_core places the stage array once, on C1 to C4, TRIM[5:0] and VSS.

## One period

Stage k's comparator, cmp(k), is high while C(k) is above VREF2. Stage i ramps while C(i-1) is above VREF1. C(i) is discharged from the VREF2 crossing of ramp i+2 to that of ramp i+3:

    dis(i) = cmp(i+2) and not cmp(i+3)

so dis(1) = cmp(3) and not cmp(4), and dis(3) = cmp(1) and not cmp(2). (ninramp architecture numbers the comparators by the stage that they discharge; here each comparator sits in the stage whose capacitor it reads.) Each dis(i) is a NOR of cmpb(i+2) and cmp(i+3), then a gate that adds the preset, then an inverter into M3. The output latch is set by dis(3), which rises when C1 crosses VREF2, and reset by dis(1), which rises when C3 crosses VREF2, so each half of the output period holds two ramps.

## Enable and the preset latch

With EN low the rails sit at VDD, the user's sink on ICTL draws from VSS through a clamp, the comparator outputs are held low and the output latch is held reset, so CLK is low. The preset latch is set, so M3 of stages 1 to 3 is held on and C4 is pulled up. The pull-up is a 1/0.13 um PMOS that is on only until the release gate sees C4 above its threshold. A 0.3/8 um keeper then holds C4 where M1 of stage 4 starts to conduct backwards, about VREF1 + |Vtp| (0.69 V at ff and 85 C to 0.83 V at ss and 0 C). The keeper gives about half a microamp, less than the few microamps of ninramp architecture (Stuck states and recovery): C4's level depends only on the logarithm of the keeper current, and the EN-low supply current has little room (design review, C1).

The release gate (nr_level) is three NMOS in series, gates on C4, against a 0.3/16 um PMOS load that is on only while the preset is set. Its threshold lies near 0.55 V at tt, 0.44 V at ff and 85 C and 0.63 V at ss and 0 C (a scratch DC sweep, not a project run), above VREF1 at every corner and below C4's hold level.

The latch clears when EN is high, cmp(1) to cmp(3) are low, cmp(4) is high and the release gate sees C4 above its threshold. Asking for cmp(4) keeps the preset until the comparators are biased after EN rises (design review, C2). Stage 1 then ramps first, so the ring starts in its single-ramp mode within the first period.

The release gate's 0.3/16 um load has its gate on VSS. Switched by the inverse of the preset, its gate-drain capacitance of about 20 fF pulled the gate's output low for some 30 ns each time the preset was set, and that cleared the latch again at once when the watchdog set it with C4 above VREF2 (the recovery bench's state with C4 at 0.14 V).

## Watchdog

The watchdog (nr_watchdog) sets the preset latch when no discharge of C1 has started for about 2.5 nominal periods. A 1.25/1 um PMOS on the gate of rail A gives it a current in proportion to Icontrol (about 0.73 uA at 10 MHz), which charges 27 MIM units of 2.75 um, the stage array's unit (318 fF at tt). An inverter at about 0.62 V senses the capacitor, and a second one drives WD into the set input of the latch. Each rising edge of dis(1) empties the capacitor through a short pulse, dis(1) and its inverse after three slow inverters (0.3/2 and 0.6/2 um, about 3.5 ns at tt), because dis(1) stays high in a slow state with C3 between VREF2 and VREF1. The capacitor is held empty while the latch is set. That hold is taken from the latch's second output, so WD stays high until the latch has flipped. Taken from the preset itself, the latch let go within a nanosecond of a watchdog preset.

`make sizing` sizes the watchdog from ngspice operating points of the sense inverter and the mirror at each corner (doc/sizing.md). It gives a timeout of 2.36 to 2.54 periods of eq. (23) at 5, 10 and 15 MHz over the three locked corners, inside the 2.0 to 3.0 that the design asks for, and at least 1.6 times the period at code 63 with the stage MIM 10% above the watchdog's (at ss and 0 C and 15 MHz).

## Recovery bench

The recovery bench (bench/recovery.ctl) starts the clock with EN high from states set by .ic on the four capacitors, the watchdog and both latches, at code 25 with the sizing's Icontrol of 10 MHz and half of it, 43.95 and 21.98 uA into the mirror (the 10 and 5 MHz points). The runs on commit e4d0933 below were made at 40 and 20 uA. The named states are all-low, all-high (0.30, 0.50, 0.35 and 0.45 V), two-ramp (C2 and C4 at 0.45 V), each capacitor in turn at 0.14 V with the rest at 0 V, and the late edge, each with the latch clear and the watchdog at 0 V, and once with the latch set. For the late edge the bench first bisects C2 between 0 V and VREF1 for the level at which C3 creeps up to VREF2 just before the watchdog fires; the first dis(1) edge then clears the watchdog late and the preset comes one timeout later. The bench also pulses EN low for 2, 5 and 20 ns in a running clock, 1.3 and 1.8 nominal periods after the start state.

CI runs the short form (xschem/tb_recovery.sch) at the 5 MHz point, where every case is slowest: all-low and C4 at 0.14 V with the latch clear, the late edge with C2 found in three bisection steps, all-low with the latch set, and the 5 ns pulse at 1.3 periods. `make long` runs every case at both points with six bisection steps (xschem/tb_recovery_long.sch). Both draw their lists into the same block. The bench runs at the clock bench's tolerances (Gear, reltol 2e-4, abstol 100 pA, vntol 10 uV) and at trtol 1 in place of ngspice's default 7. At the default trtol one case at each corner stopped on a time step too small at the edge of a watchdog preset, where the preset latch flips (C1 at 0.14 V at 5 MHz at tt and at 10 MHz at ff and 85 C, the late edge at 5 MHz at ss and 0 C), and sign-off voids a run with any such stop. The same tt case went through when the run was cut into other chunks, so the stop is taken as numerical. reltol 1e-4 at the default trtol still stopped once at ff and 85 C; trtol 1 ran all 132 cases at the three corners.

The single-ramp mode is read from which capacitors are above VREF1. In it the state walks the cycle C4, C4 and C1, C1, C1 and C2, C2, C2 and C3, C3, C3 and C4, eight steps a period, and any other step is a fault. A case has recovered once three periods of the cycle follow its last fault step, and its recovery time is that of the last fault step, from the start or from the EN pulse. Each case runs in chunks of one nominal period and ends as soon as it has recovered. One that has not recovered 2 us and three periods after its start prints 999 us. The bench prints every case, worst_us over the points it runs, and presets, the rises of WD in the pulse cases. The clock bench counts the rises of WD after EN in every run as clock.presets, and the trim sweep, which passes codes 0 and 63, counts them over the whole sweep as trimsweep.presets. Own rows hold worst_us to 2 us and the three preset counts to 0 at every locked corner, as stretch rows with goals on their schematic figures, because a new binding row would fail on the missing layout.

Random states drawn per region (`make mc`) are not built yet.

Recovery times of the long form from `make long` on commit e4d0933 (`signoff sim signoff/long.toml recovery --schematic --samples 0`):

| Case (latch clear) | tt, 10 MHz | ss, 0 C, 10 MHz | ff, 85 C, 10 MHz | tt, 5 MHz | ss, 0 C, 5 MHz | ff, 85 C, 5 MHz |
|---|---|---|---|---|---|---|
| all-low | 0.255 us | 0.285 us | 0.225 us | 0.488 us | 0.552 us | 0.426 us |
| all-high | 0.256 us | 0.285 us | 0.228 us | 0.491 us | 0.553 us | 0.430 us |
| two-ramp | 0.254 us | 0.285 us | 0.224 us | 0.487 us | 0.551 us | 0.425 us |
| C1 to C4 at 0.14 V, worst | 0.255 us | 0.285 us | 0.225 us | 0.488 us | 0.552 us | 0.426 us |
| late edge | 0.481 us | 0.524 us | 0.445 us | 0.928 us | 1.015 us | 0.801 us |
| late edge, C2 found | 0.269 V | 0.281 V | 0.244 V | 0.281 V | 0.294 V | 0.263 V |

With the latch clear every state waits for the watchdog, about 2.5 periods, and the late edge for two timeouts and a period, as ninramp architecture (Stuck states and recovery) expects. Every state with the latch set recovered within 3 ns, and every EN pulse within 4 ns. worst_us is 0.928 us at tt, 1.015 us at ss and 0 C and 0.801 us at ff and 85 C, each the late edge at 5 MHz, against the limit of 2 us, and presets is 0 at every corner. The all-low case at 10 MHz fired the watchdog after 2.44 measured periods at tt, 2.48 at ss and 0 C and 2.41 at ff and 85 C, against 2.40 to 2.52 periods from `make sizing` on that commit. The runs took 38.5, 41.2 and 32.1 us of transient and 1,003, 981 and 907 CPU s. They lie within 0.001 us of those of the CI run on commit f016e0a, before the pin source and the 1 pF on the mirror's gate line.

The short form at the 5 MHz point, from the two-core CI run on commit e4d0933:

| Case | tt | ss, 0 C | ff, 85 C |
|---|---|---|---|
| all-low, latch clear | 0.488 us | 0.552 us | 0.426 us |
| C4 at 0.14 V, latch clear | 0.487 us | 0.551 us | 0.425 us |
| late edge, latch clear | 0.751 us | 0.934 us | 0.587 us |
| late edge, C2 after three bisection steps | 0.30 V | 0.30 V | 0.30 V |
| all-low, latch set | 0.003 us | 0.003 us | 0.002 us |
| 5 ns EN pulse at 1.3 periods | 0.001 us | 0 us | 0.002 us |
| watchdog, all-low (periods) | 2.46 | 2.51 | 2.41 |
| transient | 6.89 us | 7.93 us | 5.66 us |

worst_us is the late edge at every corner, 0.751, 0.934 and 0.587 us against 2 us, and presets is 0. Three bisection steps stop at C2 = 0.30 V, above the level that six steps find (0.281, 0.294 and 0.263 V), so the first dis(1) edge comes earlier and the case reads 0.177, 0.081 and 0.214 us less than the six-step search of the long form at tt, ss and 0 C and ff and 85 C (make long on the same commit). The short form therefore reads the worst case 9 to 27% low; with 1.015 us at worst in the long form, the margin to 2 us does not depend on it.

The bench's measurement has its own tests (tests/test_recovery_bench.tcl) on a stand-in clock from ideal sources (tests/cases/recovery_stub.sp), which holds every capacitor above VREF1 for a set time after the start or the pulse: each recovery time, the worst of each point and of both (with the worst case first, in the middle and last of the list, and at either point), the late edge's bisection, the preset count, a case just inside and just past 2 us, a case that never recovers, a missing node and a garbled log, for the long form, and the short form's cases by hand with its three-step bisection, its worst case and a case each side of 2 us. Neither the clock bench in its 33 runs nor the trim sweep at the three corners counted a preset (two-core CI run on commit e4d0933).

The recovery bench is not among the benches of `make mixed`, and its long form on the mixed netlist (`make long`) has not been run, so its latest figures are those of sign-off on the array's schematic (Mixed netlist). In the scratch sign-off run on the change after commit 3755c7e, worst_us read 0.695 to 0.864 us over the three corners, the largest at ss and 0 C, and all three preset counts were 0 at every corner.


## Clock bench

The bench is xschem/tb_clock.sch, drawn from xschem/cells/tb_clock.tcl and exported to build/bench/tb_clock.spice. Its measurement is bench/clock.ctl, pasted into the testbench as a code block, and tests/test_clock_bench.tcl runs the same block on a behavioural stand-in whose figures are worked by hand. The testbench sinks Icontrol from ICTL through an NMOS mirror of 16/4 um fed with the sizing's Icontrol (`.param ictl`, 43.95 uA, which the block also holds as icontrol_sized), as a user would, and reads the pin current through a 0 V source (VPIN) between the pin and the mirror. EN rises at 50 ns and CLK drives 1 pF.

Each run is one transient of about 1 us. The trim code is switched in by stopping the transient, altering the six trim sources and resuming it.

1. EN is low for 50 ns from an operating point with EN low. idd_off_ua is the supply current over its last 20 ns.
2. The ring starts at code 25. A ring with no edge 2.5 us after EN is dead. Once two periods in a row agree within 0.2%, the last one gives f at code 25 (f_start_mhz), and startup_us runs from EN crossing 0.6 V to the edge that closes the last period more than 1% off that one.
3. The code follows from f proportional to 1/(a + k), with a = 100.54, the trim ratio that `make sizing` writes into the testbench as trim_a (doc/sizing.md, from its model of the drawn array's measured table), and is switched in a tenth of a period after an edge.
4. The period in which the switch falls is dropped, and so is the one after it. The next period that lies within 0.03% of the one before it is measured, which at 10 MHz is the first. error_pct, idd_ua and icontrol_ua come from that period, duty_pct from its falling edge, and rise_ns and fall_ns (10-90%) from the two rising edges that bound it and the falling edge inside.
5. If the error exceeds 0.6%, the neighbouring code in the direction of 10 MHz runs the same way, and the closer of the two is kept with all its figures.

The count of watchdog rises after EN (presets) covers the whole run. A ring that stops prints error_pct = -100, startup_us, rise_ns and fall_ns = 999 and duty_pct = 0, and its currents are read over the last 0.2 us of the run. Every run prints its transient (tran_us) and the CPU time of its ngspice process (cpu_s). ngspice 45's rusage reports elapsed time only, so bench/cpu_time.tcl, called from the block's shell command, reads the user and system time of the ngspice process from /proc. tests/test_cpu_time.tcl holds it to bash's times for the same run.

The tracking bench (xschem/tb_tracking.sch) runs the same block with its tracking part switched on. After the trim it switches the mirror's input to 1.5 times, 65.9 uA, keeps the code and measures the first period that lies within 0.03% of the one before, the fifth to the seventh after the step. The pin current does not follow the input exactly, because the mirror's output moves with the pin voltage, so error_15mhz_pct scales the frequency by 1.5 I10/I15 with both pin currents taken over their own measured periods, and pin_ratio prints I15/I10. Away from 27 C the bench first trims at 27 C in a transient of its own, then trims at the corner, runs the 27 C code at the corner's temperature for drift_pct (unless it has measured that code already) and then takes the 15 MHz step. At 27 C drift_pct is error_pct. No sampled row names a tracking figure, so signoff runs the tracking bench at the three corners only.

The bench integrates with Gear at trtol=2, reltol 2e-4, abstol 100 pA and vntol 10 uV, with nodesets on VREF1 and VREF2 and 0.1 fF on every node; without these, and with an ideal source on ICTL, the operating point at ss and 0 C or a transient could fail to converge (design review, C3). The mirror's gate line carries 1 pF: without it the recovery bench's 20 ns EN pulse at 5 MHz stopped on a time step too small at ff and 85 C, blamed on that node, in the CI run on commit 658188e, and with it, or with reltol 1e-4, or with a 0.25 ns maximum step, the same case ran (scratch runs). The earlier bench ran at trtol=1 and read its edges at trtol=0.5. With the edges found by interpolating the stored points, scratch runs of the period study at tt (not project runs) read a settled period of 102.14 ns and, after the step to 60 uA, 69.315 ns at both trtol=1 and trtol=2, with a scatter of 5.5 and 3.9 ppm, and trtol=2 took 15% less CPU time. The rise read 0.4579 ns at trtol=1, 0.4593 ns at trtol=2 and 0.455 to 0.456 ns at trtol=0.5. reltol 5e-4 would save another 19% but raised the scatter to 18 ppm and moved the periods by 0.01 to 0.02%; at reltol 1e-3 one mismatch sample in ten had stopped on a time step too small (design review, C3), so reltol stays at 2e-4. The recovery bench stays at trtol=1 (Recovery bench).

### Settling and the number of periods

The period study (bench/period_study.ctl, `signoff sim signoff/study.toml period_study --schematic`) runs code 25 for 2.4 us after EN and then steps the mirror's input to 1.5 times the sized Icontrol for 1.2 us more, at the benches' tolerances. In its run on commit e4d0933, at 40 and 60 uA on the earlier array, the periods settle as follows, each against the last period at its current.

| Period | After EN, tt | ss, 0 C | ff, 85 C | After the step to 60 uA, tt | ss, 0 C | ff, 85 C |
|---|---|---|---|---|---|---|
| 1 | -4.84% | -3.74% | -5.09% | +0.78% | +0.49% | +0.09% |
| 2 | -1.42% | -1.03% | -1.57% | +0.38% | +0.34% | +0.12% |
| 3 | -0.63% | -0.46% | -0.70% | +0.25% | +0.23% | +0.08% |
| 4 | -0.31% | -0.24% | -0.34% | +0.15% | +0.14% | +0.05% |
| 5 | -0.16% | -0.13% | -0.17% | +0.09% | +0.09% | +0.03% |
| 6 | -0.08% | -0.07% | -0.09% | +0.05% | +0.05% | +0.02% |
| 7 | -0.05% | -0.04% | -0.05% | +0.03% | +0.04% | +0.01% |
| 8 | -0.03% | -0.03% | -0.02% | +0.02% | +0.02% | +0.01% |

The first periods are short because VREF1 is pulled down when the tails start (it averages 14 mV low over the first period) and recovers through the 53 kOhm tap resistance into the 2.09 pF of decoupling, a time constant near 110 ns (0.3859 V over the first period and 0.3997 V from the ninth on, in a scratch run at tt). The step of Icontrol kicks VREF1 up by about 2.7 mV in the same way. This settling, not the arithmetic, sets how long each window must run. In the settled periods of the same run (from the twelfth to the step) the scatter about a straight line is 3.9 ppm at tt, 20.6 ppm at ss and 0 C and 6.4 ppm at ff and 85 C, with a drift of up to 8 ppm a period. The earlier run of the study on commit d7a6256, at trtol 1 and without the 1 pF on the mirror's gate line, gave 6.7, 4.1 and 6.5 ppm and the same settling after EN; after the step its first period was 0.59% long at tt where the 1 pF now makes it 0.78%. error_pct must resolve about half a trim step, 0.5%, so a tenth of it is 500 ppm, and one period is enough by the rule of ninramp architecture (Benches). The bench therefore measures one period, and waits for it by the 0.03% rule of step 4, which leaves it within about 0.03% of its settled value.

### Against the earlier bench

tools/compare_clock.tcl holds one run of the clock and tracking benches against the earlier clock bench (bench/clock_reference.ctl, the block of commit 45f360c with the pin current read in its trimmed and 15 MHz runs and the 15 MHz figure scaled as above). `make clock-compare` runs all three at tt. The tolerances were written into the script before the first comparison was run. On commit d7a6256 (`signoff sim` at tt, schematic):

| Figure | Earlier bench (11.9 us) | One transient | Difference | Tolerance | |
|---|---|---|---|---|---|
| code | 23 | 23 | 0 | equal | within |
| error_pct | -0.520 | -0.485 | +0.035 | 0.05 | within |
| startup_us | 0.2255 | 0.2289 | +0.0034 | 0.02 | within |
| rise_ns | 0.4564 | 0.4584 | +0.43% | 2% | within |
| fall_ns | 0.4988 | 0.5001 | +0.26% | 2% | within |
| duty_pct | 50.163 | 50.184 | +0.021 | 0.1 | within |
| idd_ua | 193.48 | 192.58 | -0.47% | 0.5% | within |
| icontrol_ua | 40.924 | 40.924 | 0 | 0.01 | within |
| error_15mhz_pct | -0.474 | -0.660 | -0.186 | 0.1 | OUTSIDE |

The 15 MHz figure lies outside its tolerance. The earlier bench starts its 15 MHz run from EN and averages its last 10 of about 15 periods, which still carry the start-up settling of the table above. Two scratch runs at code 23 and 60 uA (not project runs), one from an operating point at code 23 and one with the code switched in at 0.6 us, both settled at 68.218 ns after 1.2 us, while the tracking bench's measured period, worked back from its figure, is 68.238 ns (+0.03%) and the earlier bench's 68.110 ns (-0.16%). So the earlier bench read the 15 MHz frequency 0.16% high, and the one-transient bench stays within its stated 0.03% of the settled value. The tolerance stays as it was written, and the row is printed as outside.

The start-up rule has a weakness for a clock that settles over many periods. The stand-in test clock_startup_of_a_slowly_settling_clock_is_past_2us, a clock whose period comes within 1% of its settled value only 2.06 us after EN, reads 1.66 us, because the last period at code 25 is itself still 1% short. It is listed in tests/misses. The schematic's deviation shrinks by a factor of 0.45 to 0.6 a period, so its last period at code 25 lies within 0.16% of the settled one.

## Mixed netlist

The stage array is the only drawn part of the clock so far. signoff/clock.toml lists it as a `[[cell]]` with its layout and our merged extraction (build/merged/nr_caparray_stage.spice) in its `extracted` key, so every sign-off checks its DRC, LVS and extraction. The clock's ROW/schematic items, however, simulate the array's schematic, which is the generator's netlist of 353 MIMs and 24 switches with no parasitic capacitor (we read this from the cells.spice of the sign-off runs). That netlist lacks about 150 fF a stage of wiring and bottom-plate capacitance at code 25. A scratch transient with a ramp of 0.1 to 0.4 V on one top plate shows the gap, against the capacitance bench's table that the sizing reads (doc/primitives.md, Capacitance after extraction):

| Code | Array's schematic | Merged extraction | Capacitance bench's table |
|---|---|---|---|
| 0 | 824.7 fF | 995.1 fF | 995.4 fF |
| 25 | 1,114.4 fF | 1,265.7 fF | 1,268.9 fF (sum of the bits) |
| 63 | 1,554.9 fF | 1,676.4 fF | 1,676.1 fF |

The clock is sized for the drawn array (doc/sizing.md), so on the array's schematic it runs fast, and `signoff sim --schematic` and the ROW/schematic items no longer hold the trim as built. In the scratch sign-off run on the change after commit 3755c7e (`signoff run signoff/clock.toml`), f at code 25 read 11.51 MHz at tt, and the trim landed at -2.04% at tt, +0.23% at ss and 0 C and -3.45% at ff and 85 C. The rows that these items hold compare as follows with the mixed netlist below:

| Row | Limit | Array's schematic (sign-off) | Mixed netlist |
|---|---|---|---|
| frequency | -1.5 to 1.5% | -3.45 to +0.23% | -0.44 to +0.23% |
| frequency_mc | -1.5 to 1.5% | -2.46 to -1.35%, 27 of 30 samples outside | -0.51 to +0.23% |
| frequency_15mhz | -1.5 to 1.5% | -4.00 to +0.23% | -0.63 to +0.10% |
| trim_step | at most 1.2% | 1.22 to 1.26% | 0.97 to 1.02% |
| trim_range_up | at least 20% | 30.67 to 31.66% | 23.18 to 24.79% |
| trim_range_down | at least 20% | 26.56 to 26.89% | 22.50 to 23.29% |
| trim_step_mc, trim_monotonic_mc | at most 1.2%, 0 reversals | sample 3 stopped on a time step too small at the mirror's gate line (NREF) | 0.961 to 0.992%, no reversal, all 10 samples ran |

The items that miss or stop, frequency, frequency_mc, frequency_15mhz, trim_step, trim_step_mc and trim_monotonic_mc on the schematic, stand in signoff/pending with reasons that start with 'tool:' (design review, R33). The sign-off run above was made before they were entered and ended in SIGNOFF FAIL on them.

`make mixed` (tools/mixed_sim.tcl) runs the benches on the mixed netlist instead. For each run it takes the xschem bench deck, drops the deck's own .lib lines and its `.param vdd` line, adds the corner's model sections from signoff/clock.limits.toml (the kit's mismatch sections and ngspice's seed in a sample) and includes our merged extraction of the array, so the schematic of the rest drives the array as drawn. It runs the clock, tracking, trimsweep and linearity benches at the three locked corners, twelve runs, and judges every binding row of signoff/clock.limits.toml whose figure they print. Rows over samples are listed as not judged, because their runs belong to `make long`. Stretch rows and our own rows of signoff/clock.toml (idd_off_ua and the preset counts) are printed in the runs' figures and not judged. `make test` runs `make mixed` after the sign-off with two simulations at a time (JOBS=2, one a core of the two-core CI machine). `make long` adds the 30 clock samples and the 10 carry samples on the mixed netlist, the long form of every bench at the corners and the full trim sweep against the short set, and judges them all.

In the scratch runs of `make -j3 mixed` on the change after commit 3755c7e (on a loaded machine, not in CI) every binding row passed:

| Row | Limit | Worst on the mixed netlist |
|---|---|---|
| frequency | -1.5 to 1.5% | -0.438% (ss, 0 C) |
| supply_current | at most 250 uA, tt | 204.6 uA |
| rise_time | at most 1 ns | 0.545 ns (ss, 0 C) |
| fall_time | at most 1 ns | 0.586 ns (ss, 0 C) |
| duty_cycle | 45 to 55% | 50.45% (ss, 0 C) |
| startup | at most 2 us | 0.220 us (tt) |
| frequency_15mhz | -1.5 to 1.5% | -0.634% (ff, 85 C) |
| trim_range_up | at least 20% | 23.18% (ff, 85 C) |
| trim_range_down | at least 20% | 22.50% (ff, 85 C) |
| trim_step | at most 1.2% | 1.016% (ss, 0 C) |
| trim_monotonic | 0 reversals | 0 |
| linearity | at most 1% | 0.247% (ff, 85 C) |

The 30 clock samples and the 10 carry samples were run as `make long`'s sample targets (`make -j6` on the same change), and the judge of tools/mixed_sim.tcl then held them together with the twelve corner runs: every binding row passed, frequency_mc at worst -0.506% (seed 18), duty_cycle_mc 51.35% (seed 23), startup_mc 0.227 us (seed 18), trim_step_mc 0.992% (seed 9, the ten reading 0.961 to 0.992%) and trim_monotonic_mc with no reversal in any sample. Every carry sample ran, where one of the ten stopped on a time step too small at NREF on the array's schematic in the sign-off run. The long forms and the full trim sweep of `make long` have not been run on the new array.

`make mixed-compare` (tools/compare_mixed.tcl) runs the clock bench at tt once more with Magic's own extraction of the array (build/extracted/nr_caparray_stage.spice) in place of the merged one, and asks for the same code, f at code 25 and the trimmed period within 0.05%, and the edges within 10 ps. In its scratch run on the same change, on the same loaded machine:

| Figure | Magic's netlist | Merged | Difference | Tolerance |
|---|---|---|---|---|
| code | 26 | 26 | 0 | equal |
| f at code 25 (MHz) | 10.1186 | 10.1182 | -0.004% | 0.05% |
| trimmed period (ns) | 99.7676 | 99.7719 | +0.004% | 0.05% |
| rise (ns) | 0.46108 | 0.46112 | +0.03 ps | 10 ps |
| fall (ns) | 0.50121 | 0.50125 | +0.03 ps | 10 ps |
| time high (ns) | 50.2405 | 50.2431 | +2.6 ps | 10 ps |
| CPU time for 0.876 us of transient | 112.4 s | 58.9 s | | |

The merged extraction gives the same clock at about half the CPU time.

## Figures

The figures below come from the mixed netlist on the change after commit 3755c7e, not from the CI run. The corners are the scratch runs of `make -j3 mixed` named above. The samples are a scratch run of `make -j6` on the 30 clock sample targets of `make long`, the kit's mismatch sections at tt with seeds 1 to 30. Both ran on a loaded machine.

| Figure | Limit | tt | ss, 0 C | ff, 85 C | 30 samples at tt |
|---|---|---|---|---|---|
| code chosen | | 26 | 16 | 40 | 24 to 28 |
| codes run | | 1 | 1 | 2 | 1 |
| f at code 25 (MHz) | | 10.118 | 9.253 | 11.135 | 9.888 to 10.273 |
| error_pct (%) | -1.5 to 1.5 | +0.229 | -0.438 | -0.149 | -0.506 to +0.234 |
| startup_us (us) | at most 2 | 0.220 | 0.135 | 0.198 | 0.217 to 0.227 |
| rise_ns (ns) | at most 1 | 0.461 | 0.545 | 0.373 | 0.439 to 0.474 |
| fall_ns (ns) | at most 1 | 0.501 | 0.586 | 0.469 | 0.484 to 0.510 |
| duty_pct (%) | 45 to 55 | 50.36 | 50.45 | 50.31 | 49.70 to 51.35 |
| idd_ua (uA) | at most 250, tt | 204.6 | 199.6 | 209.1 | 202.4 to 206.3 |
| idd_off_ua (uA) | at most 10 (own row) | 6.80 | 6.24 | 7.57 | 6.75 to 6.81 |
| icontrol_ua at the pin (uA) | | 44.78 | 44.04 | 45.46 | 44.40 to 45.14 |
| presets | 0 (own row) | 0 | 0 | 0 | 0 |
| transient (us) | | 0.876 | 1.029 | 1.231 | 0.868 to 0.892 |

Every run of the corners and the samples gave its figures. At ss and 0 C start-up reads 0.135 us, about one period less than at the other corners, as it did on the earlier schematic. There the period study found the second period after EN already within 1% of the last one at code 25 at ss and 0 C (0.90% short) and 1.25 and 1.40% short at tt and at ff and 85 C (commit e4d0933). The period study has not been run on the mixed netlist. The earlier bench judged start-up against its 40th period at the trimmed code and read 0.227 us at ss and 0 C (commit 50f943c).

At code 25 the mixed netlist runs at 10.118 MHz at tt, 1.2% fast, so the trim lands one code above the default, on 26. The pin current accounts for more than that: the mirror fed with 43.95 uA sinks 44.78 uA, 1.9% more, because its output moves with the pin voltage (Clock bench). At that pin current the sizing's plan gives about 10.19 MHz, so the clock itself runs about 0.7% slower than planned (see Trim for where the period differs from the plan). At ss and 0 C and at ff and 85 C f at code 25 reads 9.253 and 11.135 MHz, with 44.04 and 45.46 uA at the pin, where the sizing's corner table gives 9.30 and 10.7 MHz at the tt Icontrol (doc/sizing.md, At each corner), and the trim lands on 16 and 40. The codes at the three corners stay well inside 0 to 63.

The release gate and the keeper were characterised on their own at the three corners by tests/test_release_gate.tcl (bench/release_gate.sp on the exported cells, run by `make check` on commit e4d0933). The bench now takes C4's capacitor from the stage array: it instantiates nr_caparray_stage from the generator's netlist in build/netlist, wired as in nr_core with C4 on the array, the other ramps at 0 V and the trim at code 25. On the change after commit 3755c7e the keeper and gate current at tt moved from 1.7674 to 1.7680 uA and C4's hold level stayed at 0.7748 V, so the table below stands.

| Corner | Gate threshold | C4 held by the keeper | Keeper and gate current |
|---|---|---|---|
| tt | 0.548 V | 0.775 V | 1.77 uA |
| ss, 0 C | 0.629 V | 0.831 V | 1.64 uA |
| ff, 85 C | 0.441 V | 0.690 V | 1.84 uA |

## Trim

The trimsweep bench (xschem/tb_trimsweep.sch, measurement bench/trim.ctl) runs a list of codes in one transient at the sizing's Icontrol (43.95 uA into the mirror). The clock starts at the first code of the list. After each switch the block drops the period in which the switch falls and one settling period, and measures the first two periods in a row that agree within 0.05%, sliding on by at most three periods (for the first code, until 2.5 us after EN). Then it stops the transient a tenth of a period after the last measured edge, sets the six trim sources to the next code with `alter` and resumes. A code whose periods do not settle, or whose ring has no edge for 3.9 predicted periods, reads 0 MHz, and step_max_pct and reversals then read 999. range_up_pct is f(0)/f(25) - 1, range_down_pct is 1 - f(63)/f(25), step_max_pct is the largest step between neighbouring codes of the list over the lower of the two, and reversals counts the steps that rise with the code.

CI runs the short set 63, 25, 31, 32, 15, 16, 7, 8, 4, 3, 2, 1, 0 in that order, about 5 us a corner; the trimcarry bench runs 31, 32, 15, 16, 7, 8, 4, 3, 2, 1, 0 in each of the 10 samples of the carry rows, about 4.4 us a sample (xschem/cells/tb_trimcarry.tcl writes its list into the block). `make long` runs all 64 codes from 63 down to 0 in both (tb_trimsweep_long, tb_trimcarry_long). The first code of each list absorbs the start-up, whose periods settle over about eight periods (Clock bench), and the steps at the lowest codes come last. In CI the trimsweep bench runs in the sign-off on the array's schematic and in `make mixed`, and the carry bench in the sign-off only (Mixed netlist).

The short set is enough because the array is binary. Going from code k to k + 1 sets the lowest zero bit j of k and clears the j bits below it. With bit capacitances C_i, the stage capacitance changes by C_j minus the sum of C_0 to C_(j-1), which is one unit Cu plus the array's own error e_j for bit j, and that change is the same wherever a carry into bit j falls. Its relative size, (Cu + e_j)/(C0' + k Cu), is largest at the first code where it happens, k = 2^j - 1. So the largest step of the whole sweep lies among 0 to 1, 1 to 2, 3 to 4, 7 to 8, 15 to 16 and 31 to 32, and a reversal, Cu + e_j < 0, shows at every carry into bit j or at none, so these six steps show every one there can be. The short set adds 2 to 3, and 25 and 63 for the range. The argument holds while the bits add up, each bit's switch, junction and wiring in series with it and nothing shared, which the long form checks: `make long` prints the largest step and the reversals of the full sweep beside those of the short set at each corner and fails where they differ by more than 0.05% or the full sweep has a reversal that the short set misses.

### On the mixed netlist

Figures of the short set from the scratch runs of `make -j3 mixed` on the change after commit 3755c7e (Mixed netlist):

| Figure | Limit | tt | ss, 0 C | ff, 85 C |
|---|---|---|---|---|
| f at code 0 (MHz) | | 12.542 | 11.540 | 13.714 |
| f at code 25 (MHz) | | 10.116 | 9.247 | 11.134 |
| f at code 63 (MHz) | | 7.797 | 7.094 | 8.628 |
| range_up_pct (%) | at least 20 | 23.99 | 24.79 | 23.18 |
| range_down_pct (%) | at least 20 | 22.92 | 23.29 | 22.50 |
| step_max_pct (%) | at most 1.2 | 1.006 (7 to 8) | 1.016 (3 to 4) | 0.969 (7 to 8) |
| reversals | 0 | 0 | 0 | 0 |
| presets | 0 (own row) | 0 | 0 | 0 |
| transient (us) | | 5.13 | 5.59 | 4.68 |

The largest step now falls at the carry into bit 3 (7 to 8) at tt and at ff and 85 C and into bit 2 (3 to 4) at ss and 0 C, where on the earlier array it was 1 to 2. The drawn array's table adds 11.4 to 11.9 fF at the carries into bits 1 to 4 but only 10.1 to 10.3 fF at the steps that switch bit 0 on, 0 to 1 and 2 to 3 (tt, doc/sizing.md), as review R32 expected. At tt the steps read 0.924% (0 to 1), 0.979% (1 to 2), 0.884% (2 to 3), 0.980% (3 to 4), 1.006% (7 to 8), 0.951% (15 to 16) and 0.683% (31 to 32), worked out from the frequencies of the same run.

`make prediction-compare` (tools/compare_prediction.tcl) holds the same short set against the sizing's prediction from its model of the drawn array (build/sizing/table.tcl) and asks for range_up, range_down and the largest step at each corner within a tenth of the predicted largest step. On the runs above it is not met:

| Corner | Figure | Sizing | Mixed netlist | Difference | Tolerance | |
|---|---|---|---|---|---|---|
| tt | range_up | 24.865% | 23.987% | -0.877% | 0.104% | OUTSIDE |
| tt | range_down | 23.218% | 22.925% | -0.293% | 0.104% | OUTSIDE |
| tt | step_max | 1.040% | 1.006% | -0.034% | 0.104% | within |
| ss, 0 C | range_up | 25.642% | 24.795% | -0.847% | 0.107% | OUTSIDE |
| ss, 0 C | range_down | 23.660% | 23.288% | -0.372% | 0.107% | OUTSIDE |
| ss, 0 C | step_max | 1.066% | 1.016% | -0.050% | 0.107% | within |
| ff, 85 C | range_up | 23.612% | 23.175% | -0.437% | 0.099% | OUTSIDE |
| ff, 85 C | range_down | 22.484% | 22.503% | +0.019% | 0.099% | within |
| ff, 85 C | step_max | 0.994% | 0.969% | -0.025% | 0.099% | within |

The largest step lies within at every corner, and so does range_down at ff and 85 C. range_up reads 0.44 to 0.88% and range_down at tt and at ss and 0 C 0.29 to 0.37% below the prediction. The rows keep their margins: the sizing predicts 11.2% of step margin (the largest step against 1.2%, at ss and 0 C) and 12.4% of range margin (the smaller range against 20%, at ff and 85 C), and the sweep gives 15.3% and 12.5%. The sizing's range_up is nonetheless off by up to 0.88%, eight times the tolerance.

Our reading so far is analysis and not proven. The array alone follows its AC table in a large-signal ramp (Mixed netlist), so the difference lies outside the array. A straight line through the periods at codes 0 and 63 at tt, against the table's capacitance plus the sizing's node capacitance of 99.3 fF, has a constant part of about 1.7 ns, where the sizing's plan counts a fixed time of 0.38 ns (measured by the tracking bench on the earlier schematic, commit e4d0933). A larger constant lowers both ranges. Code 25, measured second in the short set about 0.7 us after EN, reads about 0.4% fast against that line, which lowers range_up further and raises range_down. On the line, code 25 would give 24.46% up and 22.63% down at tt (our arithmetic). Two runs of the same change do not fit a fixed time of 1.7 ns. The tracking bench puts the fixed time between 10 and 15 MHz at 0.28 ns at tt (15 MHz), and the control curve's intercept at tt is 0.026 MHz, where eq. (23) with the sizing's capacitance and a fixed time of 1.7 ns would give about 0.15 MHz over the same pin currents (also our arithmetic). About 20 fF more capacitance on each ramp node than the sizing counts would give the same line at one Icontrol, and would lower the control curve's slope by about the 1.4% that it reads (Control curve). Neither the constant nor the fast code 25 has been separated by a run of its own.

Of `make long` only the sample targets have been run on the new array. In the 10 carry samples on the mixed netlist the largest step reads 0.961 to 0.992% with no reversal (Mixed netlist). The full sweep against the short set and the carry bench's long form have not been run on the mixed netlist.

### Earlier array

The figures below were measured before the drawn array entered the clock, on a stage schematic with C0 of 89 MIM units of 2.58 um and the trim bits in nr_stage, at 40 uA into the mirror. They stay as the record of what the short set and the full sweep showed on that array.

Figures of the short set from the two-core CI run on commit e4d0933:

| Figure | Limit | tt | ss, 0 C | ff, 85 C |
|---|---|---|---|---|
| f at code 0 (MHz) | | 12.183 | 11.086 | 13.492 |
| f at code 25 (MHz) | | 9.799 | 8.890 | 10.887 |
| f at code 63 (MHz) | | 7.537 | 6.823 | 8.394 |
| range_up_pct (%) | at least 20 | 24.33 | 24.70 | 23.93 |
| range_down_pct (%) | at least 20 | 23.08 | 23.25 | 22.90 |
| step_max_pct (%) | at most 1.2 | 0.969 (1 to 2) | 0.984 (1 to 2) | 0.961 (1 to 2) |
| reversals | 0 | 0 | 0 | 0 |
| transient (us) | | 5.29 | 5.82 | 4.78 |

Against the full sweep of commit 007637b (the earlier bench, 2 us of lead-in, three periods a code) these differ by 0.002 to 0.010% in the largest step, and by -0.11, -0.09 and -0.07% in range_up and +0.04, +0.03 and +0.04% in range_down: code 25, second in the list, is measured about 0.7 us after EN, where the period is still about 0.05% short. The first run of `make long` on commit e4d0933 held the full sweep against the short set at each corner (tools/compare_trim.tcl):

| Corner | Largest step, short set | Full sweep | Difference | Reversals, short set | Full sweep |
|---|---|---|---|---|---|
| tt | 0.969% (1 to 2) | 0.974% (1 to 2) | +0.004% | 0 | 0 |
| ss, 0 C | 0.984% (1 to 2) | 0.989% (1 to 2) | +0.005% | 0 | 0 |
| ff, 85 C | 0.961% (1 to 2) | 0.961% (3 to 4) | +0.001% | 0 | 0 |

The two sets agree, so unbuilt:study:long_forms is met. The full sweep takes 25 to 31 us a corner, its steps fall from 0.97% at the low codes to 0.57% at 62 to 63, and in the carry bench's long form the 10 samples read 0.971 to 0.981% with no reversal. Away from the largest step the two forms differ more. The full sweep runs from 63 down and reads most codes 0.01 to 0.09% lower than the short set, because it reaches them later and the period still creeps up by about 7 ppm a period (Clock bench, period study). At the 31 to 32 carry it reads 0.871% at tt where the short set reads 0.765%. In the descending sweep code 31 follows 32, so bit 5 has just been switched off, and it reads 0.04% faster than in the short set although the creep alone would make it about 0.07% slower. The likely cause, not yet separated by a run of its own, is that a bit whose switch has just opened leaves its bottom plate floating near 0 V, so that it adds a little less capacitance than once that plate has settled. The steps therefore carry about 0.1% from the order of the sweep. That is well inside the 0.21% left between the largest step and the 1.2% row, and no step comes near a reversal, but the figures of a static code are those of an operating point at that code, which neither form measures.

The x = Cu/C0 = 1.05% of ninramp architecture (Trim) gives 1.04% at code 0, 26.3% up and 24.0% down. The schematic's node capacitance adds to C0, and the step from code 0 to 1 is 0.950% at tt. The largest step is 1 to 2, 0.969%, so bit 1 with its switch adds a little more than twice what bit 0 adds. The carries step by 0.921% (15 to 16) and 0.765% (31 to 32) at tt, falling with the code as they should, so the bits' switches scale with their weights as review R13 asks. In the 10 carry samples step_max_pct reads 0.968 to 0.983%, and no sample has a reversal. Their 31 to 32 carry reads 0.77 to 0.80%, up to 0.04% above the 0.765% of the sweep at tt, because 31 is the carry list's first code and is measured at the end of the start-up, where the period is still a few hundredths of a percent short.

![Trim curve](trim_curve.svg)

doc/trim_curve.svg is drawn by `make plots` (tools/plot_curves.tcl) from the trimsweep logs of `make long`, the full sweep. It still shows the earlier array (`make long` on commit e4d0933), because `make long` has not run the full sweep on the mixed netlist.

## Control curve

The linearity bench (xschem/tb_linearity.sch, bench/linearity.ctl) holds code 25 and steps Icontrol inside one transient. It starts at the sizing's Icontrol into the mirror, aims the mirror's input at 15.15 MHz and then at 13.33, 11.67, 8.33, 6.67 and 4.95 MHz, each on the line through the two measured points nearest it, and repeats an end point that misses 5 or 15 MHz at most twice. After each step it drops the period in which the step falls and one settling period and measures the first period within 0.1% of the one before it, at most twelve periods on. Each point is the frequency of that period against the pin current over the same period. A straight line is fitted by least squares to f against the pin current, and dev_max_pct is the largest distance from it over f. `make long` runs fifteen points (xschem/tb_linearity_long.sch).

Figures of the mixed netlist from the scratch runs of `make -j3 mixed` on the change after commit 3755c7e:

| Figure | Limit | tt | ss, 0 C | ff, 85 C |
|---|---|---|---|---|
| pin current span (uA) | | 21.82 to 67.28 | 23.53 to 72.26 | 19.97 to 62.24 |
| f span (MHz) | 5 to 15 | 4.936 to 15.160 | 4.941 to 15.167 | 4.929 to 15.157 |
| slope (MHz/uA) | | 0.2251 | 0.2101 | 0.2421 |
| intercept (MHz) | | +0.026 | -0.003 | +0.107 |
| dev_max_pct (%) | at most 1 | 0.073 | 0.072 | 0.247 |
| transient (us) | | 3.21 | 3.28 | 2.90 |

With the stage capacitance at code 25 of 1,368 fF (1,268.9 fF of the array by the table's sum of the bits and 99.3 fF of node capacitance, doc/sizing.md), eq. (23), f = Icontrol / (2 VREF1 Ctot), gives 0.2284 MHz/uA. The mixed netlist reads 0.2251 MHz/uA at tt, 1.4% lower (Trim gives our reading of the difference). As before, ff and 85 C has the largest intercept and the largest deviation from the line. The long form has not been run on the mixed netlist.

On the earlier schematic, with C0 of 89 units of 2.58 um and 40 uA into the mirror at the start, the two-core CI run on commit e4d0933 read:

| Figure | Limit | tt | ss, 0 C | ff, 85 C |
|---|---|---|---|---|
| pin current span (uA) | | 20.56 to 63.47 | 22.34 to 68.66 | 18.65 to 58.21 |
| f span (MHz) | 5 to 15 | 4.935 to 15.161 | 4.940 to 15.166 | 4.926 to 15.156 |
| slope (MHz/uA) | | 0.2385 | 0.2210 | 0.2586 |
| intercept (MHz) | | +0.035 | +0.002 | +0.120 |
| dev_max_pct (%) | at most 1 | 0.078 | 0.073 | 0.304 |
| transient (us) | | 3.24 | 3.31 | 2.92 |

There eq. (23) gave 0.25 MHz/uA with Ctot = 5 pF, and the schematic's 0.2385 MHz/uA at tt was 4.6% lower, about what the node capacitance found in that trim sweep accounts for. Against the mirror's input (CI run on commit 007637b) the same clock read 0.2335 MHz/uA, an intercept of 0.435 MHz and dev_max_pct of 0.49% at tt: the mirror's output moves with the pin voltage, so the pin current grows less than the input, and that shows as a positive intercept and as curvature. Read at the pin, the intercept falls to 0.035 MHz at tt and 0.002 MHz at ss and 0 C. At ff and 85 C 0.12 MHz remains, about 1.3 ns of each period that does not scale with Icontrol (15 MHz below). The multi-run bench of commit d7a6256, which also read the pin current but measured ten periods at each point, gave 0.019, 0.106 and 0.234%, so the one-transient points agree with it within about 0.07%, the residue of the 0.1% settling rule. The long form of fifteen points (`make long` on commit e4d0933) gives 0.072, 0.075 and 0.323%, with the same slopes to 0.0001 MHz/uA, in 5.5 to 5.8 us a corner.

![Control curve](control_curve.svg)

doc/control_curve.svg is drawn by `make plots` from the linearity logs of `make long`. Like the trim curve, it still shows the earlier schematic (`make long` on commit e4d0933).

## 15 MHz

The tracking bench trims at 10 MHz, then steps the mirror's input to 1.5 times with the same code and scales the measured frequency by 1.5 I10/I15 from the two pin currents. The locked row frequency_15mhz asks for 15 MHz within 1.5% at every locked corner. Figures of the mixed netlist from the scratch runs of `make -j3 mixed` on the change after commit 3755c7e, where the step goes from 43.95 to 65.93 uA into the mirror:

| Figure | Limit | tt | ss, 0 C | ff, 85 C |
|---|---|---|---|---|
| code of the trim | | 26 | 16 | 40 |
| error_pct at 10 MHz (%) | -1.5 to 1.5 | +0.229 | -0.438 | -0.149 |
| pin current at 43.95 uA in (uA) | | 44.78 | 44.04 | 45.46 |
| pin current at 65.93 uA in (uA) | | 66.10 | 65.15 | 66.96 |
| pin_ratio | | 1.4759 | 1.4793 | 1.4729 |
| error_15mhz_pct (%) | -1.5 to 1.5 | +0.095 | -0.449 | -0.634 |
| the same without the scaling (%) | | -1.51 | -1.83 | -2.43 |
| fixed time t (ns) | | 0.28 | 0.02 | 1.03 |
| drift_pct (%), stretch | -1.5 to 1.5 | +0.229 | -0.438 | -0.149 |
| transient (us) | | 1.35 | 2.61 | 2.58 |

The mixed netlist meets the row at every locked corner, at worst -0.634% at ff and 85 C. Two rows are our arithmetic on the printed figures: the unscaled error follows from error_15mhz_pct and pin_ratio, and the fixed time t solves 1/f = a/Icontrol + t through the two points of each corner. t reads 0.28, 0.02 and 1.03 ns, against 0.38, 0.08 and 1.35 ns on the earlier schematic below, which the sizing takes as its fixed time (doc/sizing.md, At each corner). The 27 C trim lands on the corner's own code at all three corners, so drift_pct equals error_pct.

On the earlier schematic, at 40 and 60 uA into the mirror, the two-core CI run on commit e4d0933 read:

| Figure | Limit | tt | ss, 0 C | ff, 85 C |
|---|---|---|---|---|
| code of the trim | | 23 | 11 | 36 |
| error_pct at 10 MHz (%) | -1.5 to 1.5 | -0.483 | +0.021 | +0.212 |
| pin current at 40 uA in (uA) | | 40.92 | 40.23 | 41.57 |
| pin current at 60 uA in (uA) | | 60.37 | 59.48 | 61.18 |
| pin_ratio | | 1.4752 | 1.4787 | 1.4720 |
| error_15mhz_pct (%) | -1.5 to 1.5 | -0.662 | -0.017 | -0.425 |
| the same without the scaling (%) | | -2.31 | -1.44 | -2.29 |
| fixed time t (ns) | | 0.38 | 0.08 | 1.35 |
| drift_pct (%), stretch | -1.5 to 1.5 | -0.483 | +0.021 | +0.212 |
| transient (us) | | 1.48 | 3.26 | 2.10 |

That schematic met the row at every locked corner. The earlier bench read -2.12, -1.27 and -2.06% (commit 007637b), because it took the mirror's input for Icontrol: a 1.5 times larger input gives only 1.472 to 1.479 times the current at the pin. There t was 0.38 ns at tt, not the 3.3 ns that the earlier figures suggested, and cost about t/2 percent at 15 MHz, -0.18% at tt. The larger 1.35 ns at ff and 85 C goes with the larger intercept of the control curve there; it is the part of the period set by the comparator, the release logic and the discharge.

## Supply sensitivity

The supplysens bench (xschem/tb_supplysens.sch, bench/supplysens.ctl) runs code 25 with the sizing's Icontrol into the mirror at 1.14, 1.2 and 1.26 V, each in a transient of its own from its own operating point, since VREF1 settles with about 150 ns after a step of VDD (design review R24). Each run is measured over its fifth period after EN, so that the start-up settling, alike at the three supplies, drops out of the difference. The figure is the change of f over the pin current, so that the mirror's error with the pin voltage does not enter it. The frequency falls as VDD rises, because VREF1 is a third of VDD and a ramp takes longer to reach it.

The bench is not among those of `make mixed`, so CI runs the stretch row only in the sign-off, on the array's schematic (Mixed netlist). There, in the scratch sign-off run on the change after commit 3755c7e, it read 77.7 to 83.9 %/V in magnitude over the three corners, at worst 83.9 %/V at ss and 0 C. `make long` runs the bench on the mixed netlist, and has not been run on the new array. The figures of the earlier schematic, at 40 uA into the mirror, from the two-core CI run on commit e4d0933:

| Figure | tt | ss, 0 C | ff, 85 C |
|---|---|---|---|
| f at 1.14 V (MHz) | 10.217 | 9.267 | 11.336 |
| f at 1.20 V (MHz) | 9.806 | 8.896 | 10.894 |
| f at 1.26 V (MHz) | 9.433 | 8.559 | 10.491 |
| pin current at 1.14, 1.20, 1.26 V (uA) | 40.53, 40.92, 41.29 | 39.79, 40.23, 40.64 | 41.24, 41.57, 41.87 |
| pct_per_v (%/V) | -82.1 | -83.9 | -77.4 |
| transient (us) | 1.78 | 1.95 | 1.62 |

The stretch row asks for 2 %/V, and the block alone cannot meet it, as ninramp architecture (Operating point and budgets) says. Its estimate of -83 %/V from f proportional to 1/VREF1 held at tt and at ss and 0 C on the earlier schematic. The earlier bench read -64 to -67 %/V (commit 007637b) from f alone: the pin current rose 13 to 18 %/V with the pin voltage and made up the rest.

## Run time

Every bench prints the length of its transient (tran_us) and the CPU time of its ngspice process (cpu_s), and each run is one ngspice process on one thread. The short forms that CI runs, summed over the runs of the two-core CI run on commit e4d0933 (`taskset -c 0,1 bash .ci/run` on a clean clone with an empty HOME):

| Bench | Runs | Transient | CPU time | Per us |
|---|---|---|---|---|
| clock | 33 | 33.5 us | 1,091 s | 32.6 s |
| tracking | 3 | 6.8 us | 224 s | 32.7 s |
| trimsweep | 3 | 15.9 us | 515 s | 32.4 s |
| trimcarry | 10 | 37.2 us | 1,293 s | 34.7 s |
| linearity | 3 | 9.5 us | 288 s | 30.4 s |
| supplysens | 3 | 5.4 us | 168 s | 31.4 s |
| recovery | 3 | 20.5 us | 320 s | 15.6 s |
| total | 58 | 128.8 us | 3,898 s | 30.3 s |

The whole `.ci/run` took 2,053 s (34.2 minutes) held to two cores, 1,974 s of it in the clock's spec check, and 629 s (10.5 minutes) on all eight cores, 553 s of it in the spec check (same commit, a clean clone with an empty HOME). The CI run on commit 007637b, with the earlier benches of 12 to 36 us a run, took 107 minutes on 8 cores and was never run on two. The recovery bench costs half as much per microsecond as the others, because its ring stands still for much of each case. Later commits added the primitives, their benches and our layout checks: `.ci/run` held to two cores took 2,254 s on commit 13b10e2, 2,271 s on f84621f and 2,536 s (42.3 minutes) on 850e208, of which the clock's spec check took 2,122, 2,140 and 2,337 s. The first two ran while a second CI run held two other cores. The spec check's benches did not change between these commits, and we put its spread of about 10% down to the load on the rest of the machine (not separated). On commit 45565ad, which redrew the stage array but left the clock's schematic and benches as they were, `.ci/run` held to two cores took 1,726 s (28.8 minutes) with the machine otherwise nearly idle, and the clock's benches used 3,091 CPU s for the same 128.7 us, 24.0 s/us.

The rate, about 32 CPU s per us of transient with two runs at a time, is above the 25 to 30 s/us that ninramp architecture (Benches, CI budget) counts. At trtol 1, the first two-core run (commit 12f6990) went at 42 to 47 s/us and took 48.6 minutes, so the benches now integrate at trtol 2 (Clock bench), the carry bench measures one period a code and the linearity bench settles to 0.1%. The short forms came to 129 us against the 111 us that the plan counts for the same benches: the trim sweep holds two measured periods and a settling period a code and a start-up of about eight periods, 5.3 us a corner against 4.2, and the carry bench 3.7 us a sample against 2.5.

With the array in the clock, `.ci/run` on a clean clone of commit d8d0ac0 held to two cores (empty HOME) passed in 5,084 s (84.7 minutes). The clock's spec check took 3,515 s of it, its benches used 6,847 CPU s for 124.6 us of transient on the array's schematic (54.9 s/us), and `make mixed` used 2,125 CPU s for 34.5 us on the mixed netlist (61.7 s/us). The machine ran slower that day than in the runs above: `.ci/run` of commit 3755c7e, run at the same time on a clean clone held to two other cores, took 3,731 s (62.2 minutes), 3,477 s of it in the spec check at 53.4 s/us, where its own CI run had taken 1,725 s. So the change adds about 1,350 s to a two-core run on that machine, most of it `make mixed` and `make mixed-compare`, and the whole run would come to about 39 minutes at the rate of that earlier run (5,084 s scaled by 1,725/3,731, an estimate). Measured as it ran, the two-core run is past the 60 minutes of the specification, and so is the run of commit 3755c7e on the same machine and day. The runs of this change named elsewhere on this page were made on a loaded machine and give no CI time. The clock bench on the mixed netlist used 67 to 84 CPU s per us of transient at the three corners (`make -j3 mixed`) and 61 to 76 s/us in the 30 samples (`make -j6`). A scratch run of commit 3755c7e's clock bench deck at tt, on the earlier schematic, on the same machine at the same time used 72.65 CPU s for 0.997 us, 73 s/us, so the load on the machine, not the netlist, sets the rate of these runs. With Magic's own extraction of the array the clock bench took 112.4 CPU s for 0.876 us at tt, 128 s/us (Mixed netlist), and in the CI run above 98.1 CPU s against 50.1 s on the merged extraction. The scratch sign-off run on the array's schematic took 44 minutes and 174 CPU minutes held to four cores on the same machine, 2,646 s of it in the spec check.

