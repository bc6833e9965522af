# How the clock is sized

The clock's sizes come from `make sizing`, which runs sizing/run.tcl and writes the table in doc/sizing.md. This note explains what the run does and where it leans on estimates. The figures quoted here are from that table.

## From the plan to the sizes

sizing/plan.tcl holds the design choices: 10 MHz within a range of 5 to 15 MHz, a 30-unit string with taps at 3 and 10 units, six trim bits, the trim unit sides to try, 10 uA per comparator, a 600 Ohm discharge switch at ss and 0 C, and the plan's 3.5 ns from comparator to switch. Everything else is computed, and the stage capacitor comes from the drawn array (below).

The run first characterises the devices at each locked corner with a deck that it types out itself. Every candidate pair and tail device is measured as a diode and, for the pair, as a follower with its gate at VREF1, so that the body effect of a pair whose bulk is on VDD is in the data. An EKV model (n, Vt0 and the specific current of one square) is fitted to those points, and the worst residual stays under 2 mV. The same deck measures the discharge switch at two lengths, one string unit, and the capacitance of a stage node (M1 and M3 drains, the comparator's input device and the next stage's M2 gate) by AC at four points between 0 V and VREF1. The devices are characterised at 40 uA.

Then the equations of the paper give the rest. The stage capacitance is the array's C(code) plus the node capacitance Cpar, and eq. (23), with the fixed time of the period (comparator, logic and release) taken off T, gives the Icontrol for 10 MHz at the default code, 43.9 uA at tt. Tswitch is C/gm0 with gm0 = gm/2 of one pair device at balance (eq. 14).

The pair and the tail unit are taken from the library. The run tries every pair against every 1:1 mirror unit and keeps the pair of least gate area that leaves headroom at every corner. Headroom is checked at the largest tail current of the linearity range, which is eq. (23) at 15 MHz with the corner's MIM and 10% on top for the delays and loads the equation leaves out (39 uA at ss and 0 C). The saturation voltage is the EKV one, 2 Ut sqrt(IC + 1/4) + 3 Ut, at which a device has lost a few percent of its current. The plan's 16/0.5 um pair and 20/1 um tail miss it at ss and 0 C, so the run picks nr_pair_l (32/0.5 um) and the 40/1 um unit of nr_mirror1_l (design review S2).

The discharge switch is 1.5 um wide, ten times the kit's smallest width, so that the planted tenth-width switch can be drawn. Its length is interpolated between the two measured lengths for 600 Ohm at ss and 0 C, which gives 0.23 um.

## Stage capacitor

The kit's MIM model alone no longer sizes the stage capacitor, because the extracted array reads 121 fF more than its schematic netlist at code 63 and 170 fF more at code 0, in a scratch ramp at tt (Layout primitives, Capacitance after extraction). tools/array_table.tcl reads the capacitance bench's logs of nr_caparray_stage at the three locked corners and writes sizing/array_table.tcl, the mean of the four stages at codes 0, 2^k - 1, 2^k and 63. sizing/array.tcl takes C(0) and each bit's weight from that table and moves the array to another unit side and C0 by what it can compute. C0 changes by the kit's MIM model, and each unit by the kit's model in series with a bottom-plate parasitic fitted to the table's step per unit. The wiring is kept as measured. It grows with the pitch and changes with the C0 MIM height, which the model does not follow, so a new unit or C0 is settled only once the array drawn to it has been measured.

C0 is one unit in the grid and one MIM over each of the stage's two column pairs, so the run sets it as a MIM height on a 5 nm grid, which tools/stage_map.tcl draws. For each unit side the run centres the design: it takes the default code and C0 height at which the step margin (the largest step against 1.2%) and the range margin (the smaller range against 20%), the worst over the corners, are equal. The window is the span of C0 over which both stay positive, which is what the table's error and the MIM's spread may use up.

We tried units of 2.58, 2.65, 2.7, 2.75 and 2.83 um. The run keeps the widest window among the units whose tail and M1 headroom stays positive with the stage capacitance 3% higher, the tolerance of `make array-compare` below, because more capacitance needs more current for 10 MHz. 2.83 um had the widest window, but its headroom goes negative at 3% more capacitance, so 2.75 um was kept, with C0 of one unit and two MIMs of 7.15 x 37.0 um (812.5 fF in the kit's model at tt) and default code 25. Clock sizing (Stage capacitor from the drawn array) gives every unit tried.

The sizing ran in two rounds. Round 1 worked from the table of the 2.58 um array, kept as sizing/array_table_previous.tcl, and chose the sizes above. The array was drawn to them and measured in `signoff run signoff/primitives.toml` on the change after commit 3755c7e, and round 2 on the new table kept the same unit, height and code, so the drawn array stands. Round 1's model of the redrawn array lies 0.05 to 0.58% above its bench at every code and corner, most at code 63. `make array-compare` (tools/compare_array.tcl), which `make test` runs, holds it within 3%. Clock sizing (Two rounds) compares the two rounds code by code.

## What the run checks

Every check has a margin, and the run fails when one is negative: the trim range, step and carry against the specification's trim row, Tswitch against T/4, the release lead and the ramp after each VREF1 crossing (review R3), 5 RC of M3 within a third of the 15 MHz window (review R7), the headroom of the tail and of M1, and the supply current at tt. The jitter sum is printed against the stretch row and gates nothing.

The sizing is then held to sizing/stage_op.sp, one stage with its reference, replica, tail, pair and M3, and the whole string, at 5, 10 and 15 MHz and at the headroom current. ngspice must agree with the sizing on the tail current (2%), the pair's source voltage (20 mV), gm0 (10%), VREF1 and VREF2 (1 mV), the string current (1%) and M3's on-resistance (10%). gm0 comes from a 2 mV step of the M2 gate around balance, not from the model's own gm, so it is a second measurement of the quantity.

## Estimates and gaps

- The 3.5 ns from comparator to switch is the plan's figure. The run gives the window that the delay must fall in at 15 MHz (no lower bound with our pair, and at most 6.8 ns at ff and 85 C), and the clock's schematic must meet it.
- The latch, logic and driver-chain currents in the supply budget are the plan's estimates.
- The jitter sum leaves out the comparators that time the CLK edges.
- The fits are made at one drain voltage, so channel-length modulation is not in the model. The stage deck sees it, and its tail currents stay within 1.4% of Icontrol/2.
