# ninramp

ninramp is a library of Magic Tcl layout generators for the 1.2 V core devices of IHP SG13G2 (sg13_lv_nmos, sg13_lv_pmos, cap_cmim and rppd). Its first product is a 10 MHz trimmed clock, a four-stage coupled-sawtooth oscillator with its own output driver, built only from those generators. The clock is meant for microcontroller and sensor teams that need a trimmable on-chip clock.

## Getting started

On a fresh machine two commands do all the set-up:

```
make        # builds every layout and netlist and the sizing into build/, and runs the sign-off
make test   # installs what is missing, runs the sizing, our tests and the sign-off, prints the open items
```

`make test` starts with `sh tools/setup.sh`, which installs tcllib, rsync, make and patch where Debian reports them missing, checks the other tools below by name and version, and checks that tclsh finds tcllib, that the Python of $PYTHON_EXE (python3 when unset) has the klayout module, and that the PDK is in place. It goes through all of them and then fails with a list of every tool that is missing or does not answer. If make itself is missing, run `sh tools/setup.sh` first. CI runs `.ci/run`, which runs the set-up and then `make test` and prints signoff/pending at the end, also when a step has failed.

`make sizing` computes the clock's sizes and bias values from the oscillator's equations, holds them to an ngspice operating point of one stage at the three locked corners, and writes build/sizing/sizes.tcl (read by the generators and schematics) and build/sizing/sizing.md. It fails when a margin is negative or an operating point lies outside its tolerance. doc/sizing.md is the committed copy of that table: `make sizing-doc` refreshes it, and `make test` fails when it is out of date.

Schematics are drawn from a Tcl description of each cell in xschem/cells: `make schematics` draws them into xschem/, where they are committed, `make schematics-check` fails when a committed schematic or symbol differs from its description, and `make netlists` exports every cell and testbench with xschem into build/. doc/schematics.md describes the format.

Sign-off is the `signoff` command, and `make` runs it as `signoff run signoff/primitives.toml` and then `signoff run signoff/clock.toml`. Only the clock's stage array (nr_caparray_stage) is laid out so far, so the clock's run holds the exported schematic to every row whose bench exists, in 30 mismatch samples where a row asks for them, and ends in SIGNOFF OPEN while the rows themselves wait on the layout in signoff/pending. Every bench runs its short form there. The run leaves its report (report.json) and the log of each tool in build/signoff/. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN, SIGNOFF PARTIAL, SIGNOFF FAIL and SIGNOFF ERROR are not.

signoff's schematic items simulate the stage array's schematic, not our extraction of it, and that schematic lacks the array's wiring and bottom-plate capacitance, about 150 fF of the 1,270 fF of each stage capacitor at code 25. The clock is sized for the drawn array, so those items miss the trimmed frequency (the rows in signoff/pending whose reason starts with 'tool:'). `make mixed`, which `make test` runs after the sign-off, stands in for them: it runs the clock, tracking, trimsweep and linearity benches with our merged extraction of the array inside the schematic of the rest at the three locked corners, and holds every binding row of signoff/clock.limits.toml that they print (tools/mixed_sim.tcl, doc/clock.md, Mixed netlist). `make mixed-compare` then holds the clock bench at tt on the merged extraction against Magic's own, and `make array-compare` the sizing's model of the array against its capacitance bench in the primitives' run. `.ci/run` held to two cores took 84.7 minutes on commit d8d0ac0, on a day when the run of commit 3755c7e, 28.8 minutes in its own CI run, took 62.2 minutes on the same machine (doc/clock.md, Run time).

Outside CI, `make long` runs the 30 clock samples and the 10 carry samples on the mixed netlist, the long form of every bench at the three locked corners and the carry bench's long form in its 10 samples, judges them all, and holds the full trim sweep against the short set that CI runs; `make -j6 long` runs six simulations at a time. `make prediction-compare` holds the short trim sweep against the sizing's prediction. `make clock-compare` holds the one-transient clock and tracking benches against the clock bench of commit 45f360c at tt on the schematic alone (signoff/study.toml), and `signoff sim signoff/study.toml period_study --schematic` measures how the period settles. `make plots` draws the trim and control curves from the logs of `make long`.

## Tools

| Tool | Used for | Comes from |
|---|---|---|
| magic | layout generators, the kit's device cells, parasitic extraction | installed on the machine |
| netgen | LVS | installed on the machine |
| klayout | the kit's DRC deck | installed on the machine |
| ngspice | testbenches, and the device characterisation and operating points of the sizing | installed on the machine |
| xschem | schematics, symbols and testbench netlists | installed on the machine |
| openvaf | compiling the Verilog-A model for ngspice | installed on the machine |
| signoff | the project's sign-off command, which runs DRC, LVS, extraction and the benches and holds every figure against the locked limits | installed on the machine (`signoff help`) |
| tclsh with tcllib | sizing, our own checks and their tests | Debian package tcllib |
| make | the build | Debian package make |
| rsync | refreshing the copies of the locked files | Debian package rsync |
| patch | applying the planted faults in tests/faults to a copy | Debian package patch |

`make layout` builds every primitive into build/ (doc/primitives.md), and `make check-rings`, `make check-latchup` and `make check-wide-metal` run our own layout checks on them (doc/checks.md): every guard ring closed and tied, LU.b, and the space beside wide metal. `make test` runs all three after the layouts.

signoff checks the stage array, and `make mixed` simulates it, from our merged extraction, which `make merged` writes into build/merged: Magic's capacitance-only netlist with the parallel fingers of each device merged into one (tools/merge_extracted.tcl, doc/primitives.md, Merged extraction). `make merge-compare`, which `make test` runs after the sign-off, holds the capacitance bench on the merged netlist against Magic's own within 0.1%. `signoff sim signoff/crossings.toml cap` runs the capacitance bench once at six crossings of corners that the locked ones leave out.

The PDK is read from $PDK_ROOT/ihp-sg13g2, and PDK_ROOT is /opt/pdk when it is not set. signoff judges what we have built and builds nothing itself, so every layout, netlist and bench is ours.

## Repository

| Folder | Contents |
|---|---|
| sizing/ | the clock's sizing in Tcl, its device characterisation and its operating-point deck |
| layout/lib | Magic Tcl procedures shared by the generators |
| layout/primitives | one generator per primitive with its parameter file, each writing its own netlist (the stage array's map comes from tools/stage_map.tcl, the divider's EXTBlock from a KLayout script, the chains' Verilog models sit beside them) |
| bench/ | measurement control blocks that the sign-off runs, each pasted into its xschem testbench (clock for the clock and tracking benches, recovery, trim for trimsweep and trimcarry, linearity, supplysens, and the study benches), the edge finder that the clock, trim, linearity and supply blocks share (edges.ctl, pasted in by the testbench generator), the script that reads each run's CPU time, and the decks of the primitives' benches (DC balance, capacitance, divider ratios, chain edges) and the release gate |
| checks/ | our own checks: the common-centroid check of a generator's placement, the check that an exported netlist holds kit devices only, and the layout checks of guard rings, LU.b and wide-metal spacing (doc/checks.md) |
| signoff/ | sign-off configurations (primitives and clock for CI, study for the comparison and the period study, crossings for the corner crossings of the capacitor arrays), the locked limits and the pending list |
| doc/ | design notes, the primitives and their figures, our own layout checks, the sizing table and the design review table |
| tests/ | tests of our own code, run by `tclsh tests/run.tcl`, with our own inputs in cases/, inputs taken from elsewhere in fixtures/, planted faults in faults/ and failing cases listed in misses |
| xschem/ | cell descriptions in cells/, the schematics and symbols drawn from them, the drawing library and xschem's start-up file |
| tools/ | machine set-up, the stage array's map and capacitance table, the merged extraction, the benches on the mixed netlist, the SVG plots of the trim and control curves (`make plots`), and the comparisons of `make clock-compare`, `make merge-compare`, `make mixed-compare`, `make array-compare`, `make prediction-compare` and `make long` |
| .ci/ | the CI entry point |

The other folders of ninramp architecture (Flow and repository), layout/blocks, model/ and views/, arrive with the blocks that need them.

## Open items

signoff/pending is the one list of what is not met yet. Each row carries a key and the reason, for example:

```
clock:spec:trim_step          not built yet: the trim array and the trim sweep bench
```

signoff still runs and prints every item under a row, and a row under which nothing fails must be removed. CI prints the list at the end of every run, and no release is cut while it holds a row.

## Locked limits

The files under signoff/ named *.limits.toml are copies of the project's locked limits. They hold the kind, the kit and the corners, and the clock's file also holds the rows of the specification. Each configuration includes the limits file of the same name. They are never edited. A configuration can tighten a bar in its own [limits] but never loosen one. `signoff lock` compares the copies with the locked originals.
