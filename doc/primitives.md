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

nr_caparray draws a grid of equal square cap_cmim units and a parameter map that says which capacitor each unit belongs to. Each capacitor names its top net and a bottom net, a switch gate, or both. The grid is closed by a ring of tied dummy units, and a column of dummies (`-` in the map) can be placed inside as well.

Every unit has its own Metal5 bottom plate, 0.6 um larger than the MIM on each side (MIM.c), and a tab below it. A via stack at the tab takes the bottom plate down to Metal1, 0.81 um clear of the MIM so that no Via4 touches the bottom plate under the capacitor. The TopMetal1 over each MIM carries a TopVia2 to a TopMetal2 strap that runs the length of the column. Each column therefore holds one top net, and the generator refuses a map that mixes two. The straps of a net meet on a TopMetal1 bus above the array, where its pin is placed. A bottom plate on VSS joins the Metal1 rail of its row. A bottom plate that is brought out goes on a Metal2 lane of its column and then on a Metal3 bus below the array. A switched unit has its own NMOS (0.3/0.13 um) under the tab, with its drain on the bottom plate, its source on the row's rail and its gate on a lane. Every switched unit therefore carries the same switch, tab, stack and stub, so a trim bit's bottom-plate parasitic and its off-state junction scale with its weight (review R13). Dummy units have both plates on VSS. Their TopMetal1 straps close a ring that drops to Metal5 at two corners, and every dummy column carries a VSS TopMetal2 strap, so every active strap has a strap beside it on both sides. A p+ ring and a p+ tap beside every switch tie the substrate.

Three options serve the stage array. A switched capacitor that also names a bottom net has its bottom plates joined: its units must fill one rectangle of the map, one Metal5 plate covers the rectangle, and its unit switches are then in parallel. `gaps` puts extra space below given map rows, and `lanes all` draws every switch gate's lane in every column, whether a unit there uses it or not. A fixed row (`fixed`) adds one large MIM over each run of equal labels above the top-plate buses, with its bottom plate on VSS. The straps of the columns below run on up to it, so the generator refuses a fixed MIM whose net differs from its columns.

The unit pitch is the unit side plus 1.65 um across the columns and plus 2.0 um along them. For a 2.58 um unit that is 4.23 x 4.58 um, of which the MIM fills 34%, and for the stage array's 2.75 um unit 4.40 x 4.75 um (36%). The 1.65 um gap keeps the TopMetal1 of neighbouring units 1.64 um apart (TM1.b), and the 2.0 um holds the tab.

| Cell | Unit (um) | Grid of capacitors | Capacitors | Dummies | Area (um2) |
|---|---|---|---|---|---|
| nr_caparray_s | 2.58 | 4 x 4 | A and B of 8 units, columns ABBA | ring of 20 | 1,243 |
| nr_caparray_stage | 2.75 | 16 x 17 | four stages, each of six trim bits (63 units on 6 joined bottom nets, 6 switch devices of 1 to 32 fingers) and C0 (one unit and two MIMs of 7.15 x 37.0 um) | ring of 70, centre column of 16, three strips beside the C0 MIMs | 14,874 |
| nr_caparray_l | 2.58 | 32 x 32 | A to D of 256 units, columns ABCDDCBA | ring of 132 | 27,069 |

The areas are signoff's area figures. Those of nr_caparray_s and nr_caparray_l come from the CI run of commit 13b10e2, and that of the stage array from `signoff run signoff/primitives.toml` on the change after commit 3755c7e (SIGNOFF PASS).

### Stage array

The stage array holds the four stage capacitors of the clock with their trim. Each stage takes two pairs of neighbouring columns, in the order AABBCCDD-DDCCBBAA around a dummy column at the centre, so that every stage lies on the array's centre and every pair has another stage's pair or a dummy column on each side. The left pair holds bit 5, 32 units under one bottom plate. The right pair holds the other bits from the top down as runs under a plate each: bit 4 in eight rows, bit 3 in four, bit 2 in two and bit 1 in one, and the last row holds bit 0 beside one C0 unit. The 24 bottom-plate nets (four stages of six bits) each carry one switch device in the typed netlist, with as many 0.3 um fingers as the bit has units, and Magic's 252 unit switches merge into the same 24 (Merged extraction, below).

Every trim unit keeps its own tab, stack, switch and gate stub, and every column carries all six TRIM lanes under its units, so each unit sees the same metal below its plate whatever its bit. Beside a unit lie only its own plate, the same bit of another stage (which all four stages switch together), a dummy or, for bit 0, a C0 unit, and every run ends on 1.55 um of extra space above and below (2.0 um between plates). In the earlier interleaved map an off bit's plate coupled to neighbours of other bits, which counted only while they were on (review R30). The rest of C0, about 68 units' worth in the kit's model, is one 7.15 x 37.0 um MIM over each of the stage's two pairs, above the top-plate buses, at 400.4 fF each by hand (1.5 fF/um2 times the area and 40 aF/um times the perimeter). The dummy column and the ring columns continue as MIM strips between and beside them, so each large MIM has a neighbour 1.65 um away on both sides.

Each column's strap runs without a break from its lowest unit through the bus stack to the C0 MIM above, so that every strap crosses all four top-plate buses. The buses run the whole width of the array, and a VSS bus closes the stack at each end, so each bus has a neighbour 1.7 um away on both sides. tools/stage_map.tcl writes the map, the gaps and the fixed row from the sizing's unit side, C0 MIM height (on a 5 nm grid) and bit count, and a test fails when the committed entry differs from what it writes from build/sizing/sizes.tcl. Our centroid test (tests/test_caparray.tcl) holds every stage and its C0 MIMs to the array's centre within 5 nm across the columns, and checks that each bit takes the same rows in all four stages, so that a gradient along the columns moves the four stages alike.

The array covers 89.000 x 166.950 um in its LEF (build/lef/nr_caparray_stage.lef) and 14,874 um2 in signoff's area figure of the run named above. The earlier drawing, of 2.58 um units with C0 MIMs of 6.81 x 44.385 um, covered 85.77 x 171.28 um (14,706 um2), against 18,102 um2 for the map before it with C0 in units (review R28). Its C0 MIMs with their strips, plates and space to the buses took 4,100 um2. Before the sizing read the drawn array, we built the same generator at the two trim units it then weighed, with the C0 of 925 fF of that time (`nr::stagemap::entry` for 89 units of 2.58 um and 74 units of 2.83 um, each built by layout/build.tcl into a scratch folder, on commit 45565ad):

| Trim unit (um) | Unit in the model (fF) | C0 MIM height (um) | Size (um) | Area (um2) |
|---|---|---|---|---|
| 2.58 | 10.397 | 44.385 | 85.77 x 171.28 | 14,690 |
| 2.83 | 12.466 | 41.145 | 90.52 x 172.54 | 15,618 |

The sizes and areas are the LEF's; signoff's area figure, which counts the implants around the ring, reads 14,706 and 15,634 um2. The 2.83 um build passes the kit's DRC and signoff's LVS in a scratch run (`signoff run` with `--only drc,lvs` on a configuration of that cell alone). Without the C0 MIMs the trim part takes about 10,600 and 11,600 um2. The sizing then kept 2.75 um with a C0 of 812.5 fF (Clock sizing, Two rounds), so the C0 MIMs shrank to 37.0 um high and the array grew by only 168 um2 over the 2.58 um drawing. An intermediate drawing at 2.7 um passed the same sign-off at 14,548 um2 in a scratch run and was not kept.

### Capacitance after extraction

The capacitance bench (bench/primitives_cap.sp) drives one top plate at a time with 1 V at 1 MHz, every other net at AC ground, and reads each capacitor from the current in its bottom plate's source. The stage array is held at codes 0, 2^k - 1 and 2^k of every bit k, and 63, one instance a code with its TRIM inputs tied to the rails, and each stage is read from the current through a 0 V source at its top plate. In the kit's model a unit is 1.5 fF/um2 of area and 40 aF/um of perimeter at tt, 9.985 + 0.413 = 10.397 fF for 2.58 um and 11.344 + 0.440 = 11.784 fF for the stage array's 2.75 um. The stage's C0 is then 11.78 + 2 x 400.36 = 812.5 fF. The figures of nr_caparray_s and nr_caparray_l come from the CI run of commit 13b10e2 and are unchanged since. Those of the stage array come from `signoff run signoff/primitives.toml` on the change after commit 3755c7e (SIGNOFF PASS), whose logs are build/signoff/primitives/spec/cap/CORNER/run.log. The figures of the earlier 2.58 um drawing quoted below came from the two-core CI run of commit 45565ad.

| Figure | Hand calculation at tt | tt | ss, 0 C | ff, 85 C |
|---|---|---|---|---|
| nr_caparray_s, A (fF) | 83.18 | 85.72 | 93.69 | 77.74 |
| nr_caparray_s, A less B | 0 | -0.30% | -0.28% | -0.33% |
| nr_caparray_l, A (fF) | 2,661.7 | 2,752.9 | 3,008.2 | 2,497.8 |
| nr_caparray_l, spread of A to D | 0 | 0.31% | 0.28% | 0.34% |
| stage, code 63 (fF) | 1,554.9 | 1,676.1 | 1,827.9 | 1,524.4 |
| stage, code 0 (fF) | 812.5 and the off bits | 995.4 | 1,077.0 | 915.9 |
| stage, spread of the four stages at code 63 | 0 | 0.043% | 0.039% | 0.047% |
| stage, step 0 to 1 (fF) | 11.8 less the off-state share | 10.30 | 11.41 | 9.17 |
| stage, step 31 to 32 over step 0 to 1, farthest from 1 of the four stages | 1 | 1.080 | 1.072 | 1.092 |
| stage, largest step of the table over the capacitance below it | | 1.147% | 1.161% | 1.123% |

Codes 0 and 63 and the step from 0 to 1 are means of the four stages, and the carry ratio and the largest step are those of the worst stage. The largest step is larger than on the 2.58 um drawing (0.912% at tt) because C0 is now 69 units' worth against 89.

The two-unit-type arrays come out 3% above the hand calculation. The excess is 0.32 fF a unit, which is the fringe between the MIM and its own bottom plate (40 aF/um of perimeter, 0.41 fF for this unit) that Magic's extraction adds as wiring although the kit's model already counts it. So about 3% of every extracted MIM array is counted twice, and we keep that in mind when we compare extracted and schematic figures. The A and B columns of nr_caparray_s differ by 0.3% because the PA bus lies nearer the array than the PB bus.

A stage capacitor at code 63 carries 121 fF of wiring at tt besides its 64 units and two C0 MIMs (1,676.1 fF less 64 x 11.78 and 2 x 400.36 fF by the kit's model), 35 fF of it their perimeter counted twice. The 2.58 um drawing carried 123 fF and the interleaved map before it 229 fF. At code 0 the 63 off units add 60 fF, 0.95 fF each in series with about 1.03 fF of bottom-plate parasitic a unit, so each unit switched on adds 11.78/1.088 = 10.83 fF. What is left of C(0) after C0 and the off units, 123 fF, agrees with the wiring at code 63. Read from each bit alone (C(2^k) less C(0)), bits 1 to 5 come out at 10.80 to 10.90 fF a unit at tt and bit 0 at 10.30 fF, because its plate has a C0 unit (VSS) on one side where every other unit has its own bit. The sizing reads its bit weights from neighbouring codes instead and fits 0.905 fF of parasitic (Clock sizing, Stage capacitor from the drawn array). The step from 31 to 32 is 1.02 to 1.09 times the step from 0 to 1 in every stage at every locked corner, against 1.03 to 1.10 on the 2.58 um drawing and 0.52 to 0.59 on the interleaved map (review R30). Stages 1 and 4, whose pairs have a dummy on one side, read 0.4 to 0.9 fF more than stages 2 and 3 at every code and corner. These figures are worked from the three logs of the run above and the kit's model.

The array behaves as its AC table in large signal too. In a scratch transient run at tt (the array alone on our merged extraction), a ramp of 0.1 to 0.4 V on one stage's top plate read 995.1, 1,265.7 and 1,676.4 fF at codes 0, 25 and 63, where the bench reads 995.4 and 1,676.1 fF and the table's sum of bits gives 1,268.9 fF for code 25. The array's schematic netlist (build/netlist/nr_caparray_stage.spice), which holds no wiring, read 824.7, 1,114.4 and 1,554.9 fF in the same ramp, the last being the hand calculation.

Each cell of the bench's table gives the mean of the four stages in fF, with the least and the greatest in brackets:

| Code | tt | ss, 0 C | ff, 85 C |
|---|---|---|---|
| 0 | 995.4 (995.0 to 995.8) | 1,077.0 (1,076.7 to 1,077.4) | 915.9 (915.5 to 916.3) |
| 1 | 1,005.7 (1,005.3 to 1,006.1) | 1,088.5 (1,088.1 to 1,088.8) | 925.1 (924.7 to 925.5) |
| 2 | 1,017.1 (1,016.7 to 1,017.5) | 1,101.0 (1,100.7 to 1,101.4) | 935.3 (935.0 to 935.8) |
| 3 | 1,027.2 (1,026.9 to 1,027.6) | 1,112.2 (1,111.9 to 1,112.6) | 944.4 (944.0 to 944.7) |
| 4 | 1,039.0 (1,038.6 to 1,039.4) | 1,125.1 (1,124.8 to 1,125.5) | 954.9 (954.6 to 955.4) |
| 7 | 1,070.5 (1,070.1 to 1,070.8) | 1,159.9 (1,159.6 to 1,160.3) | 983.0 (982.7 to 983.4) |
| 8 | 1,082.4 (1,082.0 to 1,082.8) | 1,173.0 (1,172.6 to 1,173.4) | 993.7 (993.4 to 994.2) |
| 15 | 1,157.1 (1,156.8 to 1,157.5) | 1,255.5 (1,255.2 to 1,255.8) | 1,060.4 (1,060.1 to 1,060.8) |
| 16 | 1,169.0 (1,168.7 to 1,169.5) | 1,268.5 (1,268.2 to 1,269.0) | 1,071.2 (1,070.9 to 1,071.7) |
| 31 | 1,330.3 (1,330.1 to 1,330.8) | 1,446.5 (1,446.3 to 1,447.0) | 1,215.3 (1,215.1 to 1,215.8) |
| 32 | 1,341.1 (1,340.7 to 1,341.6) | 1,458.4 (1,458.0 to 1,458.9) | 1,225.0 (1,224.6 to 1,225.5) |
| 63 | 1,676.1 (1,675.8 to 1,676.5) | 1,827.9 (1,827.6 to 1,828.3) | 1,524.4 (1,524.1 to 1,524.8) |

tools/array_table.tcl writes the means to sizing/array_table.tcl, and the sizing takes the stage capacitor from it (How the clock is sized, and review R32). The table of the 2.58 um drawing is kept as sizing/array_table_previous.tcl. At tt, code 25 (1,268.9 fF as the table's sum of bits) lies 27.5% above code 0 and 24.3% below code 63 in the array alone, and with the node capacitance and the fixed time of the period the sizing gives a trim range of 24.86% up and 23.22% down (Clock sizing, At each corner). The sizing's round-1 model of this array, made from the 2.58 um table, lies 0.05 to 0.58% above the bench at every code and corner, most at code 63 (0.55% at tt, 0.51% at ss and 0 C, 0.58% at ff and 85 C, Clock sizing, Two rounds). `make test` runs `make array-compare` (tools/compare_array.tcl), which holds that model within 3% of the bench at every code and corner.

### Merged extraction

Magic extracts every finger as a device, and the stage array has 252 unit switches. Simulated that way the clock would run at about 85 CPU s per us of transient (review R31), so signoff simulates the stage array from our own netlist, named in its `extracted` key. `make merged` takes Magic's capacitance-only extraction (`signoff extract` with the key emptied, since with the key set it hands back our own netlist) and writes build/merged/CELL.spice with tools/merge_extracted.tcl. Fingers of equal length and width on the same gate, bulk and source and drain nets (in either order) become one device whose w, ng, ad, as, pd and ps are the sums, named as the first finger. No m= is written. Dummies merge among themselves and are kept, because their junctions load the source net. A finger with as=0, which the kit's subcircuit reads as a request to compute all four junction values itself, first gets the values that the kit would give it.

The kit divides the outer fringe capacitance (cfrw) by ng, so a device of ng fingers has 1/ng of the gate to drain and gate to source fringe that its fingers have apart, 0.2 fF per um of width on an NMOS and 0.1 fF on a PMOS. Without it, the stage array's merged netlist read 2.5 fF (0.23%) less at code 0 than Magic's (a scratch run of the bench at tt before the fringe was put back). The merge therefore writes the difference back as one capacitor from gate to drain and one from gate to source of each merged device, 1.86 fF for the 32 fingers of bit 5. A test holds eight 0.4 um fingers against their merged device in ngspice: within 0.9% (NMOS) and 0.95% (PMOS) on both sides with the fringe put back, and 35% and 26% low without it. The rest is a small dependence of the kit's intrinsic capacitance on ng.

`make merge-compare`, which `make test` runs, holds the capacitance bench at tt on both netlists together. On commit 45565ad every one of the 48 stage figures agrees within 0.008% (stage 3 at code 0, 1,107.93 against 1,107.84 fF), and code 63, with every switch on, to the last digit. Magic's netlist holds 252 MOS devices and 353 MIM units, the merged one 24 MOS devices, the same 353 MIM units and 40 fringe capacitors. signoff's LVS matches the merged netlist to the schematic (377 devices and 11 ports), and its pex check reads 2,242 fF of wiring in it.

### Corner crossings

`signoff sim signoff/crossings.toml cap` runs the same bench, on the merged netlist, at six crossings that the locked corners leave out (all at 1.2 V). We ran it once on commit 45565ad, on the 2.58 um drawing, outside CI:

| Crossing | Step 31 to 32 over 0 to 1 | Step 0 to 1 over C(0) | Largest step of the table | Spread at code 63 |
|---|---|---|---|---|
| ss, 85 C, worst-case MIM | 1.079 | 0.827% | 0.921% | 0.041% |
| ff, 0 C, best-case MIM | 1.100 | 0.789% | 0.901% | 0.049% |
| ss, 0 C, best-case MIM | 1.100 | 0.787% | 0.899% | 0.049% |
| ff, 85 C, worst-case MIM | 1.080 | 0.824% | 0.918% | 0.041% |
| sf, 27 C | 1.088 | 0.809% | 0.912% | 0.045% |
| fs, 27 C | 1.088 | 0.810% | 0.913% | 0.045% |

The carry ratio is the stage farthest from 1. Every crossing meets our rows stage_carry (0.5 to 1.5) and stage_spread (at most 0.5%). Only the MIM corner moves the figures, as expected of a passive array whose switches sit at 1 MHz with their gates at the rails. The same crossings on commit 72de5f7, the earlier map with its own bench (stage 1 only), gave a carry ratio of 0.519 at ff, 0 C with best-case MIM and 0.65 to 0.70% for the step at code 0, where this map reads 1.100 and 0.79 to 0.83%.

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
