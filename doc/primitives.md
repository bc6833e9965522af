# Layout primitives

Every primitive is a Magic Tcl generator in layout/primitives that draws the layout and writes the SPICE netlist from the same parameter set. The netlist is typed from the parameters and never extracted, so LVS compares two independent views. A generator refuses a bad parameter set with a message before any file is written. The sizes of the library are kept in one parameter file per generator (for example nr_pair.params), and `make layout` builds each cell into build/layout, build/netlist and build/lef.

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
