Design review
=============

This table keeps the findings of the design review of the ninramp plan, made
before any design work. Each row gives the failing case worked through the
plan, how the design changed or why it did not, and the test or run that
covers it. T1 was found while the plan was written, R1 to R13 by the review,
R14 to R19 by a second reading of the plan and the review of the recovery
change that followed it, R20 to R26 by measuring the schematic benches
against the CI budget, R27 to R30 by extracting the first laid-out
capacitor arrays, and R31 to R35 by the review of the plan's change that
followed them (last table).

.. list-table::
   :header-rows: 1
   :widths: 5 31 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - T1
     - The specification's trim row asks for at least +/-20% of range with no
       step above 1.2%. A 5-bit trim has 31 steps of at most 1.2%, which span
       at most 1.012^31 = 1.45 in frequency, while +/-20% around any code
       needs 1.2/0.8 = 1.5.
     - Serious
     - The trim has six binary bits with x = Cu/C0 = 1.05% and default code 25.
       This gives 26% up, 24% down and a largest step of 1.04% (at code 0).
     - The trimsweep bench over all 64 codes at the three locked corners, on
       the schematic: 24.0 to 24.8% up, 22.9 to 23.2% down, largest step
       0.95 to 0.99% (codes 1 to 2), no reversal (doc/clock.md, Trim). The
       extracted array follows with the core layout.
   * - R1
     - cmp(1) rises at 0.65 T and starts the discharge of C1, while cmp(3),
       the set input of the output latch, stays high for a further 2.5 to 5 ns
       (M3, then a 4 uA comparator slewing). With set and reset high together,
       one CLK edge followed the discharge loop, and the duty cycle was about
       46.5% at tt, 45% at ss and 0 C and 43% at 15 MHz.
     - Serious
     - The latch is set by dis(3) and reset by dis(1). These never overlap
       (dis(3) is high from 0.075 T to 0.325 T and dis(1) from 0.575 T to
       0.825 T), and each rises at a VREF2 crossing through equal paths, so
       the duty cycle is set by matching.
     - The items duty_cycle/schematic and duty_cycle_mc/schematic of
       ``signoff run signoff/clock.toml``: duty_pct of the clock bench at the
       three locked corners and in 30 mismatch samples, on the schematic
       (figures in doc/clock.md).
   * - R2
     - From C1 to C4 at 0.30, 0.50, 0.35 and 0.45 V every dis(i) stays low and
       all four capacitors rise to about 0.9 V. This follows from about one
       random start in six, and from a single missed discharge pulse. The
       recovery of the all-low state also let go of C4 once it passed VREF2,
       0.15 V short of VREF1, so stage 1 passed a few percent of its current
       and took up to 3 us to start.
     - Serious
     - The ring counts as stuck when all four comparators are equal. The
       enable preset is then held until C1 to C3 are below VREF2 and C4 is
       above VREF1.
     - The recovery bench at the three locked corners on the schematic, with
       the all-low, all-high (these voltages) and two-ramp states, the latch
       clear and set, at 10 and 5 MHz, held to 2 us by the goal on the
       recovery row. The stuck detector was replaced by the watchdog (R14).
       Random states per region are not built yet.
   * - R3
     - With VREF2 = 0.6 VREF1 the release came only 0.1 T = 6.7 ns before the
       ramp at 15 MHz. That is shorter than half of Tswitch (4 to 5 ns) plus
       the release delay (3 to 4 ns). M3 then clamped the start of every ramp,
       f fell 0.7 to 1.7% at 15 MHz only, and the linearity fit lost 0.4 to
       1.0% of the specification's 1%.
     - Serious
     - r = VREF2/VREF1 is now 0.3 (VREF2 = 0.12 V from a 30-unit string).
       At 15 MHz this leaves 11.7 ns of release lead and 8.5 ns of ramp after
       each VREF1 crossing.
     - ``make sizing`` checks the release lead and the ramp after each VREF1
       crossing at 5, 10 and 15 MHz at the three locked corners (doc/sizing.md,
       Checks). At 15 MHz the least margins are 3.3 ns on the lead and 3.6 ns
       on the ramp, both at ff and 85 C.
   * - R4
     - The 64-code sweep ran 16 times (three corners, ten mismatch samples and
       three fault corners). That is about 860 us of transient and 2,500 s of
       CPU on the schematic and three times as much extracted, which does not
       fit the 60-minute CI run on two cores.
     - Serious
     - The full sweep runs at the three corners only, and a carry bench of
       about 18 codes serves the mismatch rows. The trim search computes its
       code from 1/(C0 + k Cu) in a few transients, jitter runs at tt only in
       CI, and every bench records its CPU time. The long runs go to
       ``make mc`` and ``make long``.
     - In CI the trim sweep runs its short set of 13 codes at the three
       corners and the carry bench 11 codes in each of the 10 samples, each
       in one transient; the clock bench computes its code from one reading
       at code 25 and runs at most one more; every bench prints tran_us and
       cpu_s. ``make long`` runs all 64 codes in both and holds the full
       sweep against the short set (doc/clock.md, Trim). The two-core CI run
       on commit e4d0933 took 34.2 minutes (doc/clock.md, Run time).
   * - R5
     - The mismatch rows had 10 samples, where the specification asks for 30
       in CI and 200 in ``make mc``.
     - Moderate
     - The rows of the clock bench (frequency, duty cycle, start-up) take 30
       samples in CI and the carry rows take 10. ``make mc`` runs 200 samples
       of both with a new seed before a release.
     - The items frequency_mc/schematic, duty_cycle_mc/schematic and
       startup_mc/schematic of ``signoff run signoff/clock.toml``, 30
       fixed-seed samples of the clock bench, each with its own trim search.
       The 10 samples of the carry rows come with the trim benches, and the
       200 samples with ``make mc`` among the runs outside CI.
   * - R6
     - With two units of reference current above one M1 unit, the reference
       saw 0.21 V where the tails saw 0.28 V. Each tail then gave 0.7%, 2.3%
       and 3.8% more than Icontrol/2 at 5, 10 and 15 MHz, and the linearity
       fit lost 0.5% at tt and 0.9% at ss and 0 C.
     - Serious
     - The replica under the reference is two M1 units, so the reference
       works at the tails' drain voltage and current density. Headroom is
       checked at the largest tail current, about 36 uA.
     - ``make sizing`` checks the headroom of the tail and of M1 at the largest
       tail current at each corner (36 uA at ss and 0 C), and its stage deck
       holds the tail current to Icontrol/2 within 2% at 5, 10 and 15 MHz
       (doc/sizing.md). See also S2.
   * - R7
     - Whether the discharge switch at a tenth of its width failed linearity
       depended on an M3 size that the plan did not state. With a 150 Ohm M3
       the faulty switch still leaves 8.8 RC in the 15 MHz window and the
       fault is missed. At the old 1 kOhm bound the faulty ring locks at ss
       and 0 C, the measurement fails and the run is void, which catches
       nothing.
     - Serious
     - M3 is sized near 600 Ohm at ss and 0 C, so the faulty switch (about
       6 kOhm) leaves 2.2 RC in the 16.7 ns window. The linearity bench
       scales Icontrol per corner to reach 15 MHz, and a stopped ring prints
       a failing figure.
     - ``make sizing`` sizes M3 at 1.5/0.23 um, 596 Ohm at ss and 0 C, and
       finds 2.0 to 2.2 RC in the 15 MHz window for the tenth-width switch
       (doc/sizing.md), and nr_stage draws it at that size. The fault itself
       is not yet planted: it comes with the core laid out whole, and the
       15 MHz row and the linearity bench come with the trim benches.
   * - R8
     - A trim short planted on the TRIM[3] and TRIM[4] inputs puts two ideal
       bench sources in parallel, and ngspice stops on a singular matrix. The
       run is void instead of failing the row.
     - Moderate
     - The fault shorts the bottom plates of trim bits 3 and 4 in layout. The
       step from code 15 to 16 then reverses, and both lvs and
       trim_monotonic fail.
     - Not yet. Added with the core laid out whole with the trim array (the
       trim-short fault, which must fail lvs and trim_monotonic).
   * - R9
     - netgen adds parallel fingers before it applies its 1% width tolerance.
       One 4 um finger made 2% wider changes a 16 um device by only 0.5%, and
       the off-centroid pair passes LVS.
     - Moderate
     - The patch changes the merged W of the moved device by at least 3% at
       the largest size. It draws the first row of nr_pair_l as ABBAA, so
       device A has 40 um in the layout against 32 um in the netlist.
     - The planted fault pair_off_centroid
       (``tests/faults/pair_off_centroid.patch``), run by
       ``signoff run signoff/primitives.toml``, which must fail LVS on
       ``nr_pair_l`` and does (W=40 against W=32). The centroid test of our
       own tests applies the same patch and finds A and B apart.
   * - R10
     - In the stretch jitter row, with Tswitch = C/gm0, eq. (19) of A Coupled
       Sawtooth Oscillator Combining Low Jitter With High Control Linearity,
       Section V, gives about 80 ppm for the pair instead of 30 ppm. The 4 uA
       comparators that time CLK add about 180 ppm, and the jitter bench had
       no noise source there.
     - Moderate
     - Each comparator takes 10 uA, and trnoise is placed at the inputs of
       cmp(1) and cmp(3). The budget is about 260 ppm against the
       specification's 300 ppm.
     - Not yet. Added with the jitter bench and its trnoise sizing check
       (trnoise at the inputs of cmp(1) and cmp(3), each amplitude held to
       .noise at a static bias).
   * - R11
     - In the stretch supply-sensitivity row, an Icontrol made from VDD by a
       resistor, I = (VDD - \|Vgs\|)/R, rises about 170%/V against the 83%/V
       of VREF1. The frequency stays far from the specification's 2%/V.
     - Moderate
     - The claim is dropped. The row is printed as unmet for the block alone,
       and an internal bias with Icontrol = VREF1/R is left to a later study.
     - Not yet. Added with the core and the whole clock on the schematic (the
       supply sensitivity bench at 1.14, 1.2 and 1.26 V with Icontrol fixed,
       printed as unmet).
   * - R12
     - MIM mismatch might be missing from the Monte Carlo, because the kit's
       plain capacitor library sets mm_ok=0.
     - Doubt, not a fault
     - No change. The mismatch library that signoff loads for samples
       (cap_typ_mismatch) defaults cap_cmim to mm_ok=1, with a sigma of 1%
       over the square root of the area in um2. That is about 0.4% for a
       10 fF unit.
     - Not yet. Added with the core and the whole clock on the schematic (the
       carry bench, which sees the trim array's own cap_cmim mismatch in
       every sample).
   * - R13
     - The 31 to 32 carry has about half an LSB of room. The off-state
       junction of each bit's switch and its bottom-plate wiring sit in series
       with the bit, and unless they scale with its weight the step grows past
       the specification's 1.2%.
     - Moderate
     - Each bit's switch and bottom-plate wiring scale with the bit's weight,
       and the carry bench measures that step in every sample.
     - Partly. On the schematic, whose bit switches scale with their
       weights, the 31 to 32 step is 0.74% at tt and the trimcarry bench
       holds every carry in the 10 mismatch samples (doc/clock.md, Trim).
       The drawn stage array (nr_caparray_stage) gives every trim unit its
       own switch, tab, stack and the same six gate lanes under its plate,
       and joins the plates of a bit within a stage. Bits 1 to 5 add 9.45
       to 9.53 fF a unit at tt, bit 0 8.97 fF, and our row stage_carry
       holds the 31 to 32 step at 1.03 to 1.10 of the 0 to 1 step at every
       locked corner (CI run of commit 45565ad). The carry bench runs on the
       extracted array once the array is placed in the clock.
   * - R14
     - EN high, C4 at 0.14 V and C1 to C3 at 0 V: only cmp(2) is high, so
       the four comparators are not equal and the stuck detector of R2 says
       nothing. Stage 1 sees C4 0.26 V under VREF1 and passes a few percent of
       its current, so at ss and 0 C nothing crosses VREF1 for 1.5 to 3 us.
       A short EN low pulse can leave the same state, because only the
       recovery waited for the start state.
     - Serious
     - A watchdog, cleared by each rising edge of dis(1), sets the preset
       latch after about 2.5 periods without one. The latch is set by EN low
       or the watchdog and clears only once C1 to C3 are below VREF2 and C4
       is above VREF1, whatever set it.
     - The recovery bench: each capacitor in turn at 0.14 V with the rest at
       0 V, with the latch clear and set, and the three EN pulses, at the
       three locked corners and both points. The case found C5 and C6
       below.
   * - R15
     - The plan counted 3 ms of transient as 64 CPU minutes, which at its
       own 6 s per us is 300 minutes. Its benches come to about 0.64 ms, and
       the recovery bench, the 15 MHz row and supplysens add about 24 CPU
       minutes, so CI would end at 57 to 59 minutes on two cores.
     - Serious
     - The count is redone at about 88 CPU minutes, each recovery case ends
       once the single-ramp mode has held for three periods, and the rate is
       measured on the schematic and on the first extracted core.
     - Measured. The schematic ran at 42 to 47 CPU s per us with two runs
       at a time at trtol 1 and about 32 s at trtol 2, against the 25 to
       30 s of the plan; the recovery bench, whose cases end once the
       single-ramp mode has held for three periods, at about 16 s. Every
       bench now has a short form (R21), and the two-core CI run on commit
       e4d0933 took 34.2 minutes, within the 40 minutes that the schematic
       may take (doc/clock.md, Run time). The rate on the first extracted
       core is still to be measured.
   * - R16
     - The plan let every schematic item gate CI from the day its bench
       landed, with no way to list a binding row that the schematic misses,
       so one miss would block every landing.
     - Moderate
     - Such a row is listed as clock:spec:ROW/schematic with its best figure.
       The reviewer also expected the stretch supply-sensitivity row to fail
       CI on the schematic, which was wrong: signoff only notes a stretch row
       that the schematic misses.
     - ``signoff run signoff/clock.toml`` with ``layout = ""``. No schematic
       item of the clock bench fails, so no such row is listed. The stretch
       rows frequency_drift and supply_current_off are noted, not judged.
   * - R17
     - Without initial conditions the operating point settles with the preset
       latch set, because the watchdog current has no DC path, so every
       named recovery case starts from a preset and a dead watchdog passes.
       Uniform random voltages fall into the all-high state two times in
       three and into a slow state about once in a thousand, and the slowest
       path reaches 1.6 to 1.8 us at 5 MHz with a three-period timeout.
     - Serious
     - Every recovery case sets the capacitors, the watchdog and both latches
       with .ic, runs with the latch clear and once set, and includes a
       late-edge case. Cases run at 10 and 5 MHz, ``make mc`` draws random
       states per region, and the timeout is about 2.5 periods.
     - The recovery bench sets .ic on the four capacitors, the watchdog and
       both latches in every case, and bisects C2 for the late edge at each
       corner and point. The timeout is sized to 2.5 periods by ``make
       sizing``. Random states per region in ``make mc`` are not built yet.
   * - R18
     - Holding C4 at VDD with EN low lets M1 of stage 4, gate at VREF1,
       conduct backwards from C4 into the pair's common node with 0.8 V of
       drive, and M2 (gate at C3 = 0 V) passes 0.1 to 0.2 mA to VSS. A
       stopped clock would draw as much as a running one.
     - Moderate
     - C4 is pulled up hard only until the release gate trips, then held by
       a keeper. The release gate itself had to change too (C1 below).
     - idd_off_ua of the clock bench, EN held low, at the three locked
       corners and in every sample, held to at most 10 uA by the goal on the
       stretch row supply_current_off (figures in doc/clock.md).
   * - R19
     - The 15 MHz row had two names, error_15mhz_pct in the bench table and
       frequency_15mhz in the fault table.
     - Minor
     - The row is frequency_15mhz. Its figure is now
       tracking.error_15mhz_pct, since the 15 MHz step moved to the
       tracking bench (R22).
     - The locked row frequency_15mhz, held on the schematic as
       frequency_15mhz/schematic by the tracking bench at the three locked
       corners.

The sizing run found two more cases in the plan's numbers. Both are
worked with the EKV fits of the same run and held to its ngspice operating
point (doc/sizing.md, made by ``make sizing``).

.. list-table::
   :header-rows: 1
   :widths: 5 31 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - The plan puts gm0 near 150 uS at 20 uA, so Tswitch = C/gm0 near 8 ns.
       A 16/0.5 um pair device at 10 uA sits in moderate inversion (IC near
       2), and gm0 comes out at 86 uS at tt, so Tswitch is 14.5 ns. Eq. (10)
       still holds, but Tswitch/2 eats into the release lead at 15 MHz.
     - Minor
     - No change of its own. The larger pair of S2 gives gm0 = 105 uS and
       Tswitch = 11.9 ns at tt and 10 MHz, and 8.3 to 9.8 ns at 15 MHz.
     - The Tswitch, release-lead and stop checks of ``make sizing``, and its
       ngspice gm0 within 10% at every corner and current.
   * - S2
     - With the plan's 16/0.5 um pair and 20/1 um tail, the tail has 196 mV
       across it at 36 uA at ss and 0 C against a saturation voltage of
       275 mV, and 249 mV against 280 mV at 33 uA at tt. The replica keeps
       the ratio during the ramp, but a tail in its knee gives more current
       at balance, where the pair's source sits lower, than during the ramp,
       and that breaks the symmetry that linearity rests on. A scratch
       operating point of the plan's sizes (not a project run) gave 3.8% more
       at balance at 36 uA at ss and 0 C.
     - Serious
     - The sizing picks the library pair and tail unit of least gate area that
       leave headroom at every corner: nr_pair_l (32/0.5 um) and the 40/1 um
       unit of nr_mirror1_l, with a reference of 80/1 um and a replica of
       64/0.5 um. The least margins are 19 mV (tail, ss and 0 C) and 13 mV
       (M1 at the ramp's peak, ff and 85 C), and the tail gives 0.8 to 1.0%
       more at balance than during the ramp. The node gains 30 fF, which C0
       absorbs, and the charge-current jitter term grows to 243 ppm.
     - The headroom checks of ``make sizing``, with the largest tail current
       taken 10% above eq. (23) for the delays and loads it leaves out, and
       its stage deck, which holds the tail current at balance and during the
       ramp to Icontrol/2 within 2% at that current.

Drawing the whole clock on the schematic found four more, and the recovery
bench two (C5, C6). C1 to C3 were seen
in scratch simulations of the schematic while it was drawn, C4 in a sign-off
run, and each is covered by the clock bench now.

.. list-table::
   :header-rows: 1
   :widths: 5 31 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - With EN low the keeper holds C4 where M1 of stage 4 starts to conduct
       backwards, VREF1 + \|Vtp\|, 0.69 V at ff and 85 C to 0.83 V at ss and
       0 C. A CMOS release gate with C4 on both its PMOS and NMOS sits in its
       transition there and draws several microamps, and the EN-low supply
       current came to 13.4 uA at ff and 85 C against the project's 10 uA.
     - Moderate
     - The release gate is ratioed: three NMOS in series, gate C4, against a
       0.3/16 um PMOS load that is on only while the preset is set. Its
       threshold lies between 0.44 V (ff, 85 C) and 0.63 V (ss, 0 C), above
       VREF1 and below the hold level at every corner, and it draws 0.67 uA
       while C4 is held. The keeper is 0.3/8 um.
     - idd_off_ua of the clock bench at the three locked corners and in every
       sample, held by the goal on supply_current_off. The threshold sweep was
       a scratch run; the recovery bench of the next step drives the gate
       from every stuck state.
   * - C2
     - The preset clears once C1 to C3 read below VREF2, and at the rise of
       EN the comparators have no bias yet. A comparator that powers up with
       a short high pulse on cmp(2) while cmp(3) is still low fires dis(4),
       discharges C4 and leaves the all-low state.
     - Serious
     - The clear also needs cmp(4), which reads C4 above VREF2 only once the
       comparators are biased, and each comparator output is held low while
       EN is low.
     - startup_us of the clock bench at the three locked corners and in 30
       samples: every run starts in the single-ramp mode within its first
       period.
   * - C3
     - The plan's 0.5 ns step is not enough for this netlist. With ngspice's
       default trtol the periods scatter by 0.5%, the output latch can flip
       within one long step and give a false CLK edge, and the 0.5 ns edges
       into 1 pF read 40% long. The operating point at ss and 0 C went
       singular in the VREF string with some orderings of the netlist, and
       transients stopped on a time step too small at logic edges, in 14 of
       the 33 runs of the clock bench with the trapezoidal rule and in about
       one sample in ten with Gear.
     - Moderate
     - The clock bench integrates with Gear, which does not ring on the
       stiff inner node of every cap_cmim, at trtol=1 and 0.5 in the run
       whose edges it measures, and at reltol 2e-4 with abstol 100 pA and
       vntol 10 uV. It sets nodesets on VREF1 and VREF2 and 0.1 fF on every
       node (cshunt), and sinks Icontrol through a 16/4 um NMOS mirror as a
       user would. A 1 TOhm shunt on every node was tried first and
       dropped. Each of these let some stopped run through, and reltol 2e-4
       cut the stops from about one sample in ten to one transient in about
       170 (tt sample 17 of the CI run), at twice the CPU time; more Newton
       iterations did not help. ngspice named the first node of the deck
       each time (ICTL, and once the mirror was in, its NREF), so the element
       behind the stops is not known. Edges read within 1.5% of a run at a
       0.02 ns step (0.455 ns rise at tt).
     - Partly. Every run of the clock bench under ``signoff run
       signoff/clock.toml``, which voids a run on any ngspice error. In the
       CI run on commit 86e5f2f, with the watchdog in the netlist, all 30
       samples ran, so the three _mc/schematic rows were dropped from
       signoff/pending. The cause of the earlier stop is still not known, and
       it may come back with any change of the netlist. The cost is in R15.
   * - C4
     - With EN low neither dis(1) nor dis(3) is high, so the output latch
       keeps whatever it holds and CLK is undefined while the clock is
       stopped. In one sign-off run the operating point with EN low settled
       with both nodes of the latch at 0.65 V, and the driver drew 24 uA, so
       idd_off_ua read 30 uA at tt.
     - Moderate
     - The latch is held reset by ENB, so CLK is low while EN is low, and the
       first CLK edge after EN rises is set by dis(3) as before.
     - idd_off_ua of the clock bench at every corner and sample.
   * - C5
     - With C4 at 0.14 V and the rest low, the watchdog set the preset latch
       and the latch cleared again within a nanosecond. The release gate's
       0.3/16 um load was switched by the inverse of the preset, and its
       gate-drain capacitance of about 20 fF pulled the gate's output low for
       some 30 ns, which read as C4 above the threshold. cmp(4) was high,
       since 0.14 V is above VREF2, so the clear condition held.
     - Serious
     - The load's gate sits on VSS. The stack is still enabled only by the
       preset, so the gate draws nothing in running.
     - The recovery bench's C4 case with the latch clear, at every locked
       corner and both points.
   * - C6
     - The watchdog was held empty by the preset itself, so WD fell as soon as
       the preset rose, and the set pulse could end before the latch's
       second gate had flipped. The first watchdog preset of the same state
       was lost that way.
     - Serious
     - The watchdog is held empty by the inverse of the latch's second
       output, so WD stays high until the latch has flipped.
     - The recovery bench's cases with the latch clear.

Measuring the schematic benches found two faults in the benches and three
in the CI budget. The change that followed was reviewed once more, which
added R22 to R26.

.. list-table::
   :header-rows: 1
   :widths: 5 31 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R20
     - The benches read Icontrol at the input of the testbench's NMOS mirror,
       whose output moves with the pin voltage. A 40 uA input gave about
       40.9 uA at the pin and 60 uA about 60.4 uA, a ratio of 1.475. Read as
       a property of the clock, this looked like a fixed 3.3 ns in each
       period, and frequency_15mhz read -2.12, -1.27 and -2.06% on the
       schematic at tt, ss and 0 C and ff and 85 C.
     - Serious
     - A 0 V source between the pin and the mirror reads the pin current.
       The clock bench prints it (icontrol_ua), the linearity fit is made
       against it, and the 15 MHz figure is scaled by the pin currents
       (R23).
     - The tracking bench in ``signoff run signoff/clock.toml`` at the three
       locked corners (CI run on commit e4d0933): pin_ratio 1.472 to 1.479, and
       frequency_15mhz/schematic met at -0.66, -0.02 and -0.42%. Against
       the pin current the linearity fit's intercept fell from 0.44 MHz to
       0.035 MHz at tt, and the fixed time in each period is 0.38 ns at tt,
       not 3.3 ns (doc/clock.md, 15 MHz and Control curve).
   * - R21
     - The CI budget assumed 6 CPU s per us of transient. The schematic runs
       at 25 to 30 s/us on an idle core, about 70% of it in the kit's PSP
       model, and with benches of 12 to 36 us a run CI took 107 minutes on
       8 cores.
     - Serious
     - Every bench gets a short form in one transient for CI and a long form
       for ``make long``, with a budget in microseconds per bench, and every
       bench prints its transient and CPU time.
     - Every bench runs its short form in CI and its long form in ``make
       long``. A clock run takes 0.89 to 1.36 us, and the short forms come
       to 129 us at the corners and samples, 34.2 minutes of CI held to two
       cores (two-core CI run on commit e4d0933, doc/clock.md, Run time).
   * - R22
     - The first short-form budget came to 162 us against its own 150,
       counted the clock run at 1.5 us although it needs 1.3 us before its
       15 MHz step, and would read a ring that starts legally in 1.5 us as
       dead.
     - Serious
     - The 15 MHz and drift figures move to a tracking bench that runs at
       the corners only, the clock bench waits 2.5 us for a first edge, and
       the budget is 149 us.
     - The clock bench's stand-in tests of a ring that starts 1.9 and 2.0 us
       after EN and of a dead ring, and the tracking bench at the corners
       only (CI run on commit e4d0933).
   * - R23
     - One step of the mirror's input cannot set the pin current to 1.5
       times; the pin ratio comes out near 1.475, so the row reads about
       -2.1% at tt for a clock that is 0.5% off.
     - Serious
     - The bench steps once and scales f by 1.5 I10/I15 from the two
       measured pin currents, and prints the ratio.
     - The tracking bench's stand-in test with a ratio of 1.4753 and its
       figures at the three locked corners (CI run on commit e4d0933).
   * - R24
     - A step of VDD inside one transient leaves VREF1 unsettled for several
       periods, so supplysens would read -54 to -57 %/V against -67 %/V
       settled.
     - Moderate (stretch row)
     - Each supply runs as a transient of its own from its own operating
       point.
     - The supplysens bench runs each supply from its own operating point
       and measures the same period after EN in each, over the pin current:
       -82.1, -83.9 and -77.4 %/V (CI run on commit e4d0933), near the
       -83 %/V of f following 1/VREF1.
   * - R25
     - The short recovery set started the late edge with C2 at 0.14 V, which
       recovers after one timeout, about half the true worst.
     - Moderate
     - The short form bisects C2 in three steps and the long form in six.
     - The short form bisects C2 in three steps (0.30 V at every corner)
       and the long form in six; ``make long`` gives the cost in worst_us
       (doc/clock.md, Recovery bench).
   * - R26
     - The rms of 60 periods spreads by about 9%, so a 260 ppm clock reads
       213 to 307 ppm at 95%.
     - Minor (stretch row)
     - The jitter bench prints the 95% interval with the figure, and
       ``make long`` measures the numerical floor without trnoise.
     - Not yet. Comes with the jitter bench.

Extracting the stage array, the first layout of the clock's own capacitors,
found four things that the plan's figures left out.

.. list-table::
   :header-rows: 1
   :widths: 5 31 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R27
     - The laid-out stage array adds about 229 fF of wiring to each stage
       capacitor and its off bits add their bottom-plate parasitic in
       series, so C(0) is 1,255 fF where the sizing counts 925 fF. With the
       mean step, code 25 then lies about 17.5% above code 0 and 18.5% below
       code 63 at tt, against 26.3% and 24.0% in the sizing and 20% in the
       specification (estimate for the array alone, from the capacitance
       bench in the CI run of commit 13b10e2).
     - Serious
     - The sizing reads the drawn array's capacitance table at codes 0,
       2^k - 1, 2^k and 63 and keeps the wiring as measured (R32). C0 went
       from 89 units of 2.58 um to one unit and two MIMs of 7.15 x 37.0 um
       (812.5 fF by the kit's model at tt) with 2.75 um trim units, so
       C(0) is 995 fF at tt. On the mixed netlist code 25 lies 24.0% above
       code 0 and 22.9% below code 63 at tt (trimsweep, make mixed on the
       change after commit 3755c7e).
     - ``make mixed`` in every CI run, which holds trim_range_up and
       trim_range_down on the mixed netlist at the three corners (23.2% and
       22.5% at worst, both at ff and 85 C, on the same change).
   * - R28
     - MIM.c's 0.6 um bottom plate margin, the tab that keeps Via4 0.81 um
       from the MIM and the 1.64 um TopMetal1 space make a 2.58 um unit take
       4.23 x 4.58 um. The stage array covers 18,102 um2, where the plan
       estimated under 7,000 um2, so the whole clock will not meet the
       stretch row of 0.02 mm2.
     - Minor (stretch row)
     - C0 is drawn as two large MIMs a stage above the top-plate buses
       (R31). Drawn again with 2.75 um units and C0 MIMs of 37.0 um, the
       array covers 14,874 um2 (primitives sign-off on the change after
       commit 3755c7e), against 14,706 um2 at 2.58 um, so the stretch row
       stays at risk (R35).
     - The area figure of nr_caparray_stage in every primitives run, and
       the generator's area at each trim unit tried (doc/primitives.md,
       Stage array).
   * - R29
     - With the stages interleaved by column in the order ABCDDCBA, each
       stage's capacitance counted from 4 to 8 neighbouring foreign straps
       at about 20 fF each, and the four stages spread by 4.4% (scratch run
       of the capacitance bench).
     - Serious
     - The stages took the order ABCDABCD-DCBADCBA around a dummy column,
       so no two columns of a stage were neighbours, and every dummy column
       carried a VSS strap (spread 0.16 to 0.19%). The redrawn array takes
       pairs of columns in the order AABBCCDD-DDCCBBAA, every strap crosses
       the whole bus stack, the buses run the whole width and VSS buses
       close the stack, so each stage sees the same neighbours. The spread
       is 0.041 to 0.049%.
     - Our row stage_spread (at most 0.5%) in every primitives run (CI run
       of commit 45565ad), and the six crossings run once on the same
       commit (doc/primitives.md).
   * - R30
     - An off bit's bottom plate couples to its neighbours' bottom plates
       (0.9 to 1.7 fF a unit), which counts only while the neighbour is on,
       so the step from 31 to 32 is 0.52 to 0.59 of the step from 0 to 1,
       close to R13's half step at ff and 85 C.
     - Moderate
     - The redrawn array puts every bit of a stage in one run under a
       joined plate (R31), so a plate lies beside its own bit, the same
       bit of another stage or a dummy, and every run ends on 2.0 um of
       space. The 31 to 32 step is 1.03 to 1.10 of the 0 to 1 step, and the
       bottom-plate parasitic falls to about 1.05 fF a unit.
     - Our row stage_carry (0.5 to 1.5) in every primitives run (CI run of
       commit 45565ad), the six crossings on the same commit (1.079 to
       1.100, where the earlier map gave 0.519 at ff, 0 C with best-case
       MIM), and the carry bench once the array is in the clock.

The review of the plan's change after R27 to R30 found the following, each
with its failing case worked through the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 31 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R31
     - Magic extracts one device for every finger, and the stage array had
       a switch for every one of its 252 trim units. The clock bench's
       0.6 us at tt took 19.7 s on the schematic, 49.4 s with every finger
       a device and 52.4 s with the unit switches as well, so the extracted
       clock would take CI past 90 minutes on two cores.
     - Serious
     - Each laid-out cell is simulated from our merged extraction
       (tools/merge_extracted.tcl, the cell's ``extracted`` key): parallel
       fingers of equal length on the same nets become one device whose w,
       ng and junctions are the sums, with the fringe that the kit's
       cfrw/ng takes away put back as two capacitors. The bottom plates of
       a bit are joined within each stage, so the array's 252 unit
       switches merge into 24 devices.
     - The merge's tests (tests/test_merge.tcl, with ngspice holding a
       merged device against its fingers), ``make merge-compare`` in every
       CI run (48 stage capacitances within 0.008% of Magic's netlist on
       commit 45565ad), and signoff's LVS of the merged netlist.
       ``make mixed-compare`` in every CI run holds the clock bench at tt
       on the merged and on Magic's own netlist of the array (doc/clock.md,
       Mixed netlist), and doc/clock.md (Run time) gives the two-core CI
       time with the array in the clock.
   * - R32
     - With Cu = 10.4 fF and Cp = 2.9 fF the on-unit adds Cu^2/(Cu + Cp) =
       8.13 fF, not the 8.5 fF the plan counts, a carry rather than the
       step at code 0 is the largest, and about half of C(0) does not
       follow the MIM's corner. At C0 near 400 fF the largest step is about
       1.12% at ss while the down range at ff is 22.4%, and only a C0
       window 10 to 15 fF wide meets both 1.1% and 22%.
     - Serious
     - The sizing works from the drawn array's capacitance table at the
       three corners (sizing/array.tcl), adds the node capacitance from an
       ngspice operating point, and centres each unit tried (2.58 to
       2.83 um) so that the step margin and the range margin are equal. It
       keeps the widest window whose headroom holds with the stage
       capacitance 3% high: 2.75 um, C0 812.5 fF, code 25, a window of
       324 fF, with 11.2% of step margin at ss and 12.4% of range margin
       at ff predicted. A second round on the table of the redrawn array
       kept the same sizes (doc/sizing.md, Two rounds).
     - ``make array-compare`` in every CI run holds the first round's
       model within 3% of the redrawn array's bench (+0.05 to +0.58% on
       the change after commit 3755c7e). ``make prediction-compare`` (run
       once on the same change) gives 15.3% of step margin at ss and 12.5%
       of range margin at ff on the mixed netlist. The largest step comes
       within a tenth of a step of the prediction at every corner, but
       range_up reads 0.44 to 0.88% and range_down at tt and ss 0.29 to
       0.37% below it, so that part is not met (doc/clock.md, Trim).
   * - R33
     - The wiring and off-bit capacitance of the drawn array cannot be
       drawn in the schematic without an ideal capacitor or units that
       fail LVS. With the new C0 the schematic alone runs fast at code 25
       and misses frequency/schematic and trim_step/schematic.
     - Serious
     - The new C0 landed with the stage array as a ``[[cell]]`` of the
       clock. signoff still simulates the array's schematic in the
       ROW/schematic items, where the clock reads -3.45% after trim at ff
       and 85 C and a largest step of 1.26% at ss and 0 C, so those items
       stand in signoff/pending under 'tool:' reasons, and ``make mixed``
       runs the benches with our merged extraction inside the schematic
       of the rest.
     - ``make mixed`` in every CI run (every binding row that the clock,
       tracking, trimsweep and linearity benches print, at the three
       corners), and ``make long`` for the 30 clock samples and the 10
       carry samples on the mixed netlist (doc/clock.md, Mixed netlist).
   * - R34
     - With a bottom plate of its own under every trim unit, a bridge
       between one unit of bit 3 and one of bit 4 adds a unit to C(15) and
       to C(16), so the step from 15 to 16 keeps its +0.9% and the planted
       trim short passes trim_monotonic.
     - Moderate
     - The bottom plates of a bit are joined within each stage (R31), and
       the runs of bits 4 and 3 lie one above the other in each stage's
       right pair. A bridge across the 2.0 um between their plates joins
       the two nets, so that stage holds 31 units at code 15 and 24 at
       code 16, and the period falls where it should rise.
     - Not yet. The fault entry trim_bits_shorted (lvs and trim_monotonic)
       comes with the core layout. The 24 joined nets are held by the
       stage array's netlist test and by its LVS in every primitives run.
   * - R35
     - The generator's own geometry gives about 10,000 um2 for the 252
       trim units with their lanes, buses and ring, which leaves under
       1,000 um2 of an 11,000 um2 array for about 1.7 pF of C0.
       sg13_lv_nmos as a capacitor at VREF2 is depleted and gives only
       1.2 times MIM.
     - Moderate (stretch row)
     - The stage array's area is read from the generator for each unit
       tried before it is drawn (doc/primitives.md, Stage array), and the
       drawn array covers 14,874 um2. MOS decoupling at the VREF1 taps is
       not drawn yet, and the whole clock is measured against the 0.02 mm2
       stretch row at its first complete layout.
     - The area figure of nr_caparray_stage in every primitives run. Not
       yet for the clock, whose area comes with its complete layout.

We keep this table up to date as tests land. A row marked "Not yet" names the
step of the plan (Order of work) that adds its test, and once that test exists
the row names it instead.
