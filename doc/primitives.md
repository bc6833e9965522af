# Layout primitives

Every primitive is a Magic Tcl generator in layout/primitives that draws the layout and writes the SPICE netlist from the same parameter set. The netlist is typed from the parameters and never extracted, so LVS compares two independent views. A generator refuses a bad parameter set with a message before any file is written. The sizes of the library are kept in one parameter file per generator (for example nr_pair.params), and `make layout` builds each cell into build/layout, build/netlist and build/lef. The Makefile finds the generators itself, so a new nr_NAME.tcl with its nr_NAME.params needs no rule of its own.

There are six generators: the matched PMOS arrays (pair and mirrors), the unit MIM array, the rppd divider, the tapered inverter chain and the guard ring, each at three sizes or more. `signoff run signoff/primitives.toml` signs off all 24 cells with DRC, LVS, LEF, the originality check and our own bench rows at the three locked corners. The figures of the arrays, dividers and chains below come from that run in the CI run of commit 13b10e2 held to two cores (SIGNOFF PASS), unless a paragraph names another run.

## Matched PMOS arrays

The pair and the mirrors share one array engine in layout/lib. Its unit is two gate fingers around their own drain, and neighbouring units share a source column, so a row reads S g D g S g D g S. The order of the units along a row follows the pattern, and a second row takes the complement, so that A and B have one centroid in x and in y. Each end of a row carries dummy fingers whose gate, source and drain sit on the source net, which keeps the outer units in the same surroundings as the inner ones.

Every source and drain column carries Metal1 up to a horizontal Metal2 track over the row, one track per net. Gates are strapped on Metal1 above the row (device A) or below it (device B), and each net is gathered on a vertical Metal3 spine at the left or the right of the array, where its pin is placed. An n+ tap ring in the n-well ties the well to VDD and a p+ ring ties the substrate to VSS, so each cell is a block with its own ties (row = false in the sign-off configuration).

Fingers are kept at 10 um or less, because the sg13_lv_pmos model drifts away from a drawn device of wider single fingers. The netlist gives each device its full W with its finger count as ng, and the dummies of a cell as one device with gate, drain and source on the source net.

## Cells

| Cell | Device A | Device B | Pattern | Dummies per row end | Size (um) | Area (um2) |
|---|---|---|---|---|---|---|
| nr_pair_s | 8/0.5, 4 fingers | 8/0.5, 4 fingers | ABBA | 1 | 17.90 x 7.56 | 136.9 |
| nr_pair_m | 16/0.5, 4 fingers | 16/0.5, 4 fingers | ABBA | 1 | 17.90 x 9.56 | 172.8 |
| nr_pair_l | 32/0.5, 8 fingers | 32/0.5, 8 fingers | ABBA over BAAB | 2 | 19.74 x 14.92 | 296.6 |
| nr_mirror1_s | 4/1, 4 fingers | 4/1, 4 fingers | ABBA | 1 | 20.80 x 6.40 | 134.7 |
| nr_mirror1_m | 20/1, 4 fingers | 20/1, 4 fingers | ABBA | 1 | 20.80 x 10.16 | 213.2 |
| nr_mirror1_l | 40/1, 8 fingers | 40/1, 8 fingers | ABBAABBA | 2 | 35.00 x 10.16 | 358.3 |
| nr_mirror2_s | 4/1, 4 fingers | 8/1, 8 fingers | BABBAB | 1 | 26.48 x 6.40 | 171.3 |
| nr_mirror2_m | 20/1, 4 fingers | 40/1, 8 fingers | BABBAB | 1 | 26.48 x 10.16 | 271.2 |
| nr_mirror2_l | 40/1, 8 fingers | 80/1, 16 fingers | BABBABBABBAB | 2 | 46.36 x 10.16 | 474.4 |

W/L is in um per device. In the pairs A and B are the two sides (ports DA, GA and DB, GB around the common source S). In the mirrors A is the diode-connected reference (IN) and B the output (OUT), with sources and wells on VDD. The size is the LEF's, written by `make layout`. The area is the figure CELL.area_um2 of `signoff run signoff/primitives.toml` on commit 5643264 (SIGNOFF PASS), which is slightly larger than the LEF size because it counts the implants that Magic grows around the substrate ring.

The plan started the stage at nr_pair_m (16/0.5 um per device) with the 20/1 um unit of nr_mirror1_m as its tail. The sizing (doc/sizing_notes.md) found too little headroom with those and takes nr_pair_l and the 40/1 um unit of nr_mirror1_l instead.

## DC balance after extraction

The DC testbench (bench/primitives_dc.sp) runs on the extracted netlists, with wire resistance, at the three locked corners. Each pair gets a tail current of 10, 20 or 40 uA (s, m, l) with both gates at VREF1 = 0.4 V and both drains held at 0.2 V, and reports the drain current imbalance (IA - IB)/(IA + IB). Each mirror takes 4, 20 or 40 uA into IN (s, m, l) with OUT held at V(IN) and reports the error of the output current from ratio times the input. Our own rows in signoff/primitives.toml hold every figure within +/-0.5%.

| Cell | tt | ss, 0 C | ff, 85 C |
|---|---|---|---|
| nr_pair_s | 0.011% | 0.012% | 0.010% |
| nr_pair_m | 0.020% | 0.021% | 0.018% |
| nr_pair_l | 0.000% | 0.000% | 0.000% |
| nr_mirror1_s | -0.016% | -0.017% | -0.015% |
| nr_mirror1_m | -0.058% | -0.061% | -0.054% |
| nr_mirror1_l | -0.045% | -0.047% | -0.042% |
| nr_mirror2_s | 0.007% | 0.008% | 0.006% |
| nr_mirror2_m | 0.027% | 0.029% | 0.024% |
| nr_mirror2_l | 0.018% | 0.020% | 0.015% |

These figures come from the same run on commit 5643264. The small systematic errors come from the resistance of the source columns. In an ABBA row the two outer A units each have a source column of their own, while the two B units in the middle share one, so B sees a little more source resistance and carries a little less current. The two-row nr_pair_l swaps the roles in its second row and shows no imbalance. The mirrors show the same effect, with its sign set by which units share a column.

## Mismatch

`signoff sim signoff/primitives.toml dc --corner tt --samples 30` on commit 5643264 gives the spread of the same figures over 30 fixed-seed mismatch samples. It is a characterisation run and not a sign-off.

| Cell | Gate area per device (um2) | Sigma of the DC figure |
|---|---|---|
| nr_pair_s | 4 | 1.41% |
| nr_pair_m | 8 | 0.79% |
| nr_pair_l | 16 | 0.68% |
| nr_mirror1_s | 4 | 2.25% |
| nr_mirror1_m | 20 | 0.91% |
| nr_mirror1_l | 40 | 0.52% |
| nr_mirror2_s | 4 and 8 | 1.57% |
| nr_mirror2_m | 20 and 40 | 0.74% |
| nr_mirror2_l | 40 and 80 | 0.39% |

The spread falls roughly as one over the square root of the gate area, as Pelgrom's law predicts. From s to m of the 1:1 mirror the area grows five times and the sigma falls by 2.5, against 2.2 expected. With 30 samples a sigma is itself uncertain by about 13%. Scaled from the small pair, the medium and large pairs would give 1.00% and 0.71%. The large pair agrees, and the medium pair comes out 21% lower, about 1.6 times that uncertainty. The nominal run of the same command gives a source-gate voltage of 0.476 V for nr_pair_s and 0.478 V for nr_pair_m and nr_pair_l at tt. For the stage, a 0.9% sigma between the 20/1 um tails means that the four ramps differ in slope by about that much before any trim.

## Planted fault

tests/faults/pair_off_centroid.patch draws the first row of nr_pair_l as ABBAA. Device A then has 40 um in the layout against 32 um in the netlist, and its centroid moves off B's. The sign-off run applies it to a copy and requires LVS on nr_pair_l to fail, which it does with W=40 against W=32. Our centroid test (tests/test_centroid.tcl) also applies the patch and finds A and B apart.

## Unit MIM arrays

nr_caparray draws a grid of equal square cap_cmim units and a parameter map that says which capacitor each unit belongs to. Each capacitor names its top net and either a bottom net or a switch gate. The grid is closed by a ring of tied dummy units, and a column of dummies (`-` in the map) can be placed inside as well.

Every unit has its own Metal5 bottom plate, 0.6 um larger than the MIM on each side (MIM.c), and a tab below it. A via stack at the tab takes the bottom plate down to Metal1, 0.81 um clear of the MIM so that no Via4 touches the bottom plate under the capacitor. The TopMetal1 over each MIM carries a TopVia2 to a TopMetal2 strap that runs the length of the column. Each column therefore holds one top net, and the generator refuses a map that mixes two. The straps of a net meet on a TopMetal1 bus above the array, where its pin is placed. A bottom plate on VSS joins the Metal1 rail of its row. A bottom plate that is brought out goes on a Metal2 lane of its column and then on a Metal3 bus below the array. A switched unit has its own NMOS (0.3/0.13 um) under the tab, with its drain on the bottom plate, its source on the row's rail and its gate on a lane. Every switched unit therefore carries the same switch, tab, stack and stub, so a trim bit's bottom-plate parasitic and its off-state junction scale with its weight (review R13). Dummy units have both plates on VSS. Their TopMetal1 straps close a ring that drops to Metal5 at two corners, and every dummy column carries a VSS TopMetal2 strap, so every active strap has a strap beside it on both sides. A p+ ring and a p+ tap beside every switch tie the substrate.

The unit pitch is the unit side plus 1.65 um across the columns and plus 2.0 um along them. For a 2.58 um unit that is 4.23 x 4.58 um, of which the MIM fills 34%. The 1.65 um gap keeps the TopMetal1 of neighbouring units 1.64 um apart (TM1.b), and the 2.0 um holds the tab.

| Cell | Unit (um) | Grid of capacitors | Capacitors | Dummies | Area (um2) |
|---|---|---|---|---|---|
| nr_caparray_s | 2.58 | 4 x 4 | A and B of 8 units, columns ABBA | ring of 20 | 1,243 |
| nr_caparray_stage | 2.58 | 38 x 17 | four stages of C0 (89 units) and six trim bits, 608 units and 252 switches | ring of 114, centre column of 38 | 18,102 |
| nr_caparray_l | 2.58 | 32 x 32 | A to D of 256 units, columns ABCDDCBA | ring of 132 | 27,069 |

The stage array's map is written from the sizing by tools/stage_map.tcl, and a test fails when the committed map differs from what the script writes from build/sizing/sizes.tcl. The four stages take four columns each in the order ABCDABCD-DCBADCBA, around a dummy column at the centre, so that the columns of a stage mirror about the centre and no two columns of a stage are neighbours. Within a stage every label is placed in pairs that are point-symmetric about the centre. C0 (89 units) and bit 0 (1 unit) have odd counts, so bit 0 takes the stage's place nearest the centre and one C0 unit its mirror. Our centroid test (tests/test_caparray.tcl) holds each capacitor of nr_caparray_s and nr_caparray_l and each stage of the stage array to the array's centre within 5 nm, bits 1 to 5 of every stage too, and C0 within a tenth of a pitch.

### Capacitance after extraction

The capacitance bench (bench/primitives_cap.sp) drives one top plate at a time with 1 V at 1 MHz, every other net at AC ground, and reads each capacitor from the current in its bottom plate's source, or a stage from the current into its top plate. The stage array is held at codes 0, 1, 31, 32 and 63 with its TRIM inputs tied to the rails. In the kit's model a unit is 1.5 fF/um2 of area and 40 aF/um of perimeter, 9.985 + 0.413 = 10.397 fF for 2.58 um at tt.

| Figure | Hand calculation at tt | tt | ss, 0 C | ff, 85 C |
|---|---|---|---|---|
| nr_caparray_s, A (fF) | 83.18 | 85.72 | 93.69 | 77.74 |
| nr_caparray_s, A less B | 0 | -0.30% | -0.28% | -0.33% |
| nr_caparray_l, A (fF) | 2,661.7 | 2,752.9 | 3,008.2 | 2,497.8 |
| nr_caparray_l, spread of A to D | 0 | 0.31% | 0.28% | 0.34% |
| stage, code 63 (fF) | 1,580.3 | 1,809.2 | 1,960.8 | 1,657.8 |
| stage, code 0 (fF) | 925.3 and the off bits | 1,255.2 | 1,346.2 | 1,166.0 |
| stage, spread of the four stages at code 63 | 0 | 0.17% | 0.16% | 0.19% |
| stage, step 0 to 1 (fF) | 10.4 less the off-state share | 8.50 | 9.45 | 7.53 |
| stage, step 31 to 32 over step 0 to 1 | 1 | 0.556 | 0.588 | 0.523 |

The two-unit-type arrays come out 3% above the hand calculation. The excess is 0.32 fF a unit, which is the fringe between the MIM and its own bottom plate (40 aF/um of perimeter, 0.41 fF for this unit) that Magic's extraction adds as wiring although the kit's model already counts it. So about 3% of every extracted MIM array is counted twice, and we keep that in mind when we compare extracted and schematic figures. The A and B columns of nr_caparray_s differ by 0.3% because the PA bus lies nearer the array than the PB bus.

A stage capacitor carries about 229 fF of wiring besides its 152 units. For stage 1 at tt that is 81 fF to stage 2 and 38 fF to stage 4 through the neighbouring straps, 106 fF to VSS and its own bottom plates (about 50 fF of it the perimeter counted twice), and 4 fF to other nets (read from the extracted netlist of the bench's tt run in the same CI run). In a scratch run of the same bench with the stages in the order ABCDDCBAABCDDCBA and no dummy straps, the four stages spread by 4.4%, because coupling to neighbouring straps counts in each stage's capacitance and the stages had from 4 to 8 foreign neighbours. The present order gives every stage the same count and brings the spread to 0.17% (review R29).

An unswitched bit adds its units in series with their bottom plates' parasitic. The wiring part is 2.91 to 2.96 fF a unit for every bit (read from the same netlist), so it scales with the weight as R13 asks. From 0.9 to 1.7 fF of it, depending on the bit, is coupling to neighbouring bottom plates, which counts only while the neighbour is switched on, so the off-state share of a unit depends on the code. That is why the step from 31 to 32 is only 0.52 to 0.59 of the step from 0 to 1, inside the half step that R13 allows but close to it at ff and 85 C (review R30). Our row stage_carry holds it between 0.5 and 1.5.

The array moves the trim away from the sizing (review R27). From the figures above, with the mean step (C63 - C0)/63, code 25 lies 17.5% above code 0 and 18.5% below code 63 at tt (16.7 to 18.1% and 17.9 to 18.9% over the three corners), where the sizing's ratio of 95.17 gives 26.3% and 24.0%. The parasitic of the top plate and of the off bits raises C(0) from 925 fF to 1,255 fF. These are estimates for the array alone. The clock's trim rows are judged when the core is laid out, and its sizing must then take in the extracted array.

## rppd dividers

nr_divider draws a string of equal rppd units from LO to HI with taps between them, for reference ladders such as the clock's VREF string. Every unit is a straight bar whose body lies between two poly heads, and each head holds one row of square contacts 0.2 um from the body, as Rppd.c asks. The bars stand 0.48 um apart, so that their salicide blocks merge. The string snakes along the row: odd units run upwards and even units downwards, and each joint is a Metal1 strap between two heads. No body is bent, because only a PCell's bent resistor has a known length. The dummy bars at each end of the row have both heads strapped to the p+ substrate ring, which ties the cell to VSS.

HI, LO and one pin per tap are Metal2 pads just beyond the heads, and VSS is the Metal1 ring. A tap is named after its place in units above LO, so T10 of nr_divider_m is 10 units above LO. Magic 8.3.629 writes no EXTBlock (111/0), so nr_divider.fix.py adds it 0.18 um around the poly after each build. Without it the DRC deck finds no rppd contact and Rppd.c passes unchecked, so a test builds a divider and checks that the layer is there.

| Cell | Unit W x L (um) | Units | Taps | Dummies per end | Area (um2) | R at tt (kOhm) |
|---|---|---|---|---|---|---|
| nr_divider_s | 0.5 x 5 | 12 | T3, T6, T9 | 1 | 153.9 | 32.15 |
| nr_divider_m | 0.5 x 15.4 | 30 | T3, T10 | 1 | 673.5 | 238.8 |
| nr_divider_l | 1 x 30.8 | 60 | T6, T20 | 2 | 3,381.8 | 479.0 |

nr_divider_m is the clock's VREF string, with VREF2 at T3 and VREF1 at T10. The netlist has one rppd line per unit and per dummy, with b=0 and the body on VSS. The cells are extracted with capacitance only: with "rc" Magic adds about 15 Ohm of contact resistance on labelled nets only, which the model already counts, and that alone would read as a 0.03% tap error.

The divider bench (bench/primitives_divider.sp) puts HI at VDD and LO at VSS. Every tap is within 0.0002% of k/N at the three locked corners, and our rows hold it within 0.1%, a fifth of half a trim step. In the model a unit is Rsh L/(W + 0.012 um) plus 35 Ohm um/W at each end. For nr_divider_m at tt that is 30 x (260 x 15.4/0.512 + 140) = 238.81 kOhm, which the bench reads to four digits. The plain N Rsh L/W with the end resistance gives 244.4 kOhm, 2.3% high, because it leaves out the model's width bias. The string reads 261.3 kOhm at ss and 0 C and 217.5 kOhm at ff and 85 C. Mismatch is the larger error: over 30 samples at tt the VREF1 tap has a sigma of 0.166% (our row allows 0.25%). In a scratch run of 30 samples the VREF2 tap gave 0.37%, and the four times larger units of nr_divider_l roughly halve both.

## Tapered inverter chains

nr_taper draws a chain of CMOS inverters in which every stage is wider than the one before by the taper factor. The first stage's NMOS W is given, the PMOS is ratio times the NMOS (2.5 by default), and each stage takes as many fingers as its PMOS needs to stay within max_finger (2 um by default). Later stages round each finger to 10 nm.

NMOS and PMOS share their fingers, which run straight from the NMOS diffusion at the bottom to the PMOS diffusion at the top and are joined by a poly strap in the gap between them. Each stage's gate contact sits in that gap, and its drains cross the gap on Metal1, which carries the output on to the next gate, so every stage's input and output is on Metal1. A p+ ring ties the substrate to VSS and an n+ strip along the top of the n-well is the VDD rail. The netlist names the inner nets Y1, Y2 and so on, and an odd chain inverts. The chains have logic, so signoff's logic check runs them against a Verilog model of each cell (layout/primitives/CELL.v), which our tests hold equal to what the generator writes.

| Cell | Stages | NMOS W (um) | PMOS W (um) | Load in the bench | Area (um2) |
|---|---|---|---|---|---|
| nr_taper_s | 2 | 0.3, 0.3 | 0.75, 0.75 | 5 fF | 22.4 |
| nr_taper_switch | 1 | 0.4 | 1.0 | gate of the discharge switch, 1.5/0.23 um | 17.8 |
| nr_taper_output | 4 | 0.3, 0.82, 2.19, 6.00 | 0.75, 2.04, 5.52, 14.96 | 1 pF | 80.1 |

The output driver tapers by 2.71, so that 0.3 x 2.71^3 is near the plan's 6 um. The switch gate is only about 2.5 times the input of a minimum inverter, so one stage is enough for the switch driver, and an odd count keeps the polarity of the single inverter that drives the switch in the schematic today.

The chain bench (bench/primitives_taper.sp) drives all three chains with one pulse of 100 ps edges.

| Edge | tt | ss, 0 C | ff, 85 C |
|---|---|---|---|
| nr_taper_output rise into 1 pF, 10-90% (ns) | 0.467 | 0.553 | 0.382 |
| nr_taper_output fall into 1 pF, 90-10% (ns) | 0.548 | 0.646 | 0.507 |
| nr_taper_switch rise / fall (ps) | 51.5 / 49.1 | 52.6 / 52.8 | 50.0 / 50.5 |
| nr_taper_s rise / fall (ps) | 58.7 / 70.7 | 69.2 / 85.3 | 49.2 / 64.3 |

Our rows hold the output driver's edges under the clock's 1 ns, and the two small chains under 150 ps. The switch driver's edges mostly follow the bench's 100 ps input edge, so its rows only catch a broken or much weaker driver.

For a hand calculation of the output driver we ran the last stage's two devices alone in ngspice at tt (Vgs = 1.2 V, Vds in 10 mV steps): 2.35 mA for the NMOS and 3.13 mA for the PMOS at Vds = 1.2 V. With the current averaged over the swing, t = C x 0.8 VDD / I_avg with I_avg the harmonic mean of I(V) from 10 to 90%, the fall is 1 pF x 0.96 V / 1.84 mA = 0.523 ns and the rise 0.96 V / 2.14 mA = 0.448 ns. The bench reads 0.548 and 0.467 ns, 4 to 5% more, which the stage's own drain and wiring capacitance and the finite edge at its gate would explain (not separated). The PMOS is the stronger device here, so the fall is about 80 ps slower than the rise. A ratio near 1.9 would balance the two edges.

## Guard rings

nr_guard draws a closed ring of tap diffusion around a clear box. A substrate ring has p+ taps tied to VSS, and an n-well ring has n+ taps in an n-well band tied to VDD. The box is the inner edge of the diffusion. Every contact is its own 0.16 um square, because Magic cuts a longer strip into an array at a pitch of its own. There is a contact at each corner and a row at the given pitch along each side, centred so that each end gap is one to two pitches. Metal1 covers the whole ring and the pin is its left side. The n-well reaches 0.24 um past the diffusion on both sides (NW.e), so the clear inside of an n-well ring is 0.48 um smaller than its box. The n-well ring has no VSS port, because the kit's latch-up rules ask for substrate ties only near transistor N+ outside a well.

The generator refuses a ring under 0.30 um (Cnt.a with Cnt.c), a pitch under 0.34 um (Cnt.a and Cnt.b) or over 6 um (a safe bound inside LU.d), and a box under 0.56 um for the substrate (pSD.l, since Magic grows the p+ implant 0.03 um into the hole) or under 1.10 um for the n-well (NW.b inside NW.e). In a scratch DRC run every cell of tests/cases/edge_guard.params passed, and a cell drawn just past each limit failed on exactly the rule named.

| Cell | Kind | Box (um) | Ring (um) | Pitch (um) | Contacts | Area (um2) |
|---|---|---|---|---|---|---|
| nr_guard_p_s | substrate | 24 x 19 | 0.5 | 0.5 | 176 | 502.7 |
| nr_guard_p_m | substrate | 35 x 44.5 | 1.0 | 0.6 | 270 | 1,725.5 |
| nr_guard_p_l | substrate | 154 x 186 | 1.5 | 1.0 | 684 | 29,694 |
| nr_guard_n_s | n-well | 24 x 19 | 0.5 | 0.5 | 176 | 521.8 |
| nr_guard_n_m | n-well | 35 x 44.5 | 1.0 | 0.6 | 270 | 1,760.8 |
| nr_guard_n_l | n-well | 154 x 186 | 1.5 | 1.0 | 684 | 29,839 |

The s, m and l boxes fit around nr_pair_l, nr_caparray_s and nr_caparray_l with about 2 um to spare. The guard bench (bench/primitives_guard.sp) drives each ring's pin with 1 V at 1 MHz and reads its capacitance. In the two-core CI run of commit 850e208 (SIGNOFF PASS) the n-well rings read 6.17, 11.48 and 48.49 fF to the substrate and the substrate rings 0 fF, the same at all three corners, because the extracted wiring capacitance does not change with the corner. By hand, Metal1 has 39.6 aF/um of fringe along each edge, which gives 6.97 fF for the 176 um of edge of nr_guard_n_s. Magic gives the first 0.24 um beside each edge, which is the ring's own well, to VDD itself (11.5%, from an extraction of the same Metal1 ring with and without the well), which leaves 6.17 fF, as the bench reads.

These rows say little. The extraction leaves out the well junction, which is the larger part: with the kit's only n-well junction model (ddnwpsub of the isolation box) nr_guard_n_s has about 69 fF at 1.2 V. A substrate ring is the substrate's own tie, so its bench can only confirm that it adds nothing. Its Metal1 (0.11 Ohm per square) from the pin to the middle of the far side is about 3.7, 3.2 and 9.1 Ohm (s, m, l) by hand.

The ring check, which every guard ring and every other ring of the library passes, is described in doc/checks.md.
