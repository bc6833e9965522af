# Own layout checks

Three layout checks of our own run on every primitive after `make layout`, and `make test` runs all three: `make check-rings`, `make check-latchup` and `make check-wide-metal`. Each is a KLayout Python script in checks/ that fails on anything it cannot read (a missing or garbled layout, a missing layer map, an unparsed input line), so a check that cannot run never passes. signoff's DRC runs the kit's deck as well. Our scripts add what the deck cannot see (an open guard ring) and report every place of the two kit rules with its measured value.

## Ring check

RC extraction cannot see a missing ring, so checks/rings.py checks every ring that a generator declares. Each generator returns its rings with its shapes, and the build writes them to build/rings/CELL.rings, one ring a line with its kind (ptap or ntap), its supply, the box inside it in nm and its width. For each ring the check takes the tap diffusion of that kind (Activ with pSD outside the n-well for ptap, Activ without pSD inside it for ntap) along the ring's band, and requires one polygon with a hole that holds the whole box. It then follows the ring's net from its contacts through Metal1 and every via up and down the stack until the net stops growing, and requires a label of the supply on the net. `make check-rings` runs it over every primitive (27 rings in the first 18 cells, 33 with the guard rings), and `make test` runs it after the layouts. We wrote it in KLayout Python rather than Magic Tcl, because Magic's Tcl interface has no polygon with holes to test.

A missing or unreadable layout or rings file, a garbled line, a ring with no diffusion of its kind, an open ring and an untied ring each fail with a line that names the ring. Our tests draw their cases with tests/cases/ring_layouts.py: a closed ring tied on Metal1, one tied only through a Metal2 detour and a closed n-well ring pass, while a ring with a 1 um gap, one with a 0.1 um gap (narrower than a contact), one without contacts, one whose label sits on metal of its own, one with the wrong label or none, and an n+ ring without its well fail.

The planted fault tests/faults/guard_ring_gap.patch cuts a 0.5 um gap in the right side of every guard ring and leaves out the contacts beside it. The Metal1 still runs all round and the netlist is untouched. The kit's DRC deck finds nothing wrong with three of the patched cells (scratch run), so only the ring check sees the gap. Signoff's fault entry requires `make check-rings` to fail on the patched copy with "is not closed".

## Latch-up rule LU.b

checks/latchup.py requires every part of an N+ area outside an n-well to lie within 20 um of a substrate tie. An N+ area is Activ without pSD or nSD:block, outside NWell and PWell:block, as in the kit's deck, and the channel under GatPoly belongs to it. A substrate tie is p+ Activ outside the n-well that carries at least one contact, because an uncontacted tap holds no potential. The figure of an N+ area is the largest distance from any of its points to the nearest tie, found by bisection to 10 nm and never under the true value. The script reads the layer numbers from the kit's layers_def.drc under $PDK_ROOT, prints one line per area with its figure, and exits 1 when an area is past 20 um and 2 when a file, the layer map or an argument cannot be read. `make check-latchup` writes every line to build/checks/latchup.txt and prints the summary and every line that does not pass.

## Wide-metal spacing

checks/wide_metal.py measures the space beside wide lines.

| Rule | Layers | Line wider than (um) | Run over (um) | Least space (um) |
|---|---|---|---|---|
| M1.e | Metal1 | 0.30 | 1 | 0.22 |
| M1.f | Metal1 | 10 | 10 | 0.60 |
| M2.e to M5.e | Metal2 to Metal5 | 0.39 | 1 | 0.24 |
| M2.f to M5.f | Metal2 to Metal5 | 10 | 10 | 0.60 |
| TM2.bR | TopMetal2 | 5 | 50 | 5.0 |

A line counts as wide as in the kit's deck (shrunk and grown again by half the threshold, strictly wider). A place is a pair of facing edges closer than twice the rule's space, one of them on a wide line over a run above the threshold, and its line gives the space, width and run. Neighbours farther apart than twice the space are not listed. `make check-wide-metal` writes every place to build/checks/wide_metal.txt.

## Results on the primitives

`make check-latchup` and `make check-wide-metal` on the 24 layouts pass in the two-core CI run of commit 850e208. 259 N+ areas lie in four cells, the unit switches of nr_caparray_stage (worst 1.063 um from a tie, because every switch has a tap of its own) and the inverter chains (worst 1.151 um in nr_taper_output). The other cells have no N+ area outside an n-well. Wide metal gives 3,765 places, all of them the 0.45 um gaps between the Metal5 bottom plates of the MIM arrays (M5.e, against 0.24 um), and no other cell has a wide line within twice its space of another.

## Tests, and where the kit's deck differs

tests/test_rules.tcl draws its layouts at test time with tests/cases/rule_layouts.py. For every rule it has a case 5 nm (LU.b 10 nm) inside and one past the limit, Metal2 to Metal5 drawn on all four layers, a line exactly at a width or run threshold that must not count as wide, the worst place found with unequal values in both orders, and missing, garbled and truncated layouts, a missing layer map (PDK_ROOT pointing at the made-up kit nokit), a garbled one and bad arguments, which must fail. The cases past the limits also run once through the kit's DRC deck, in one run with each case in a tile of its own, and the test requires the deck to flag the same rule as ours and nothing in the cases inside.

The deck agrees on every case but two, which we keep as listed misses in tests/misses. It flags an N+ area only when all of it lies beyond 20 um of a tie, so an area whose far side is 20.01 um from the tie and whose near side is 19.86 um passes the deck, while the specification asks for every part within 20 um. Its Mn.e finds no space between two lines that are both wide, so two 0.395 um Metal2 lines 0.235 um apart pass the deck. In both cases our check is the stricter one.
