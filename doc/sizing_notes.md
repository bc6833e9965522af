# How the clock is sized

The clock's sizes come from `make sizing`, which runs sizing/run.tcl and writes the table in doc/sizing.md. This note explains what the run does and where it leans on estimates. The figures quoted here are from that table.

## From the plan to the sizes

sizing/plan.tcl holds the design choices: 10 MHz at 40 uA and code 25, a 30-unit string with taps at 3 and 10 units, six trim bits with x near 1.05%, 10 uA per comparator, a 600 Ohm discharge switch at ss and 0 C, and the plan's 3.5 ns from comparator to switch. Everything else is computed.

The run first characterises the devices at each locked corner with a deck that it types out itself. Every candidate pair and tail device is measured as a diode and, for the pair, as a follower with its gate at VREF1, so that the body effect of a pair whose bulk is on VDD is in the data. An EKV model (n, Vt0 and the specific current of one square) is fitted to those points, and the worst residual stays under 2 mV. The same deck measures the discharge switch at two lengths, one string unit, and the capacitance of a stage node (M1 and M3 drains and the next stage's M2 gate) by AC at four points between 0 V and VREF1.

Then the equations of the paper give the rest. Eq. (23) sets Ctot = 5 pF and the stage capacitance at code 25. The node capacitance Cpar counts in C0 + Cpar, so the unit capacitor is sized as x (C0 + Cpar) and C0 is a whole number of units. For our devices that is Cu = 10.4 fF (2.58 um square) and C0 = 89 units. Tswitch is C/gm0 with gm0 = gm/2 of one pair device at balance (eq. 14).

The pair and the tail unit are taken from the library. The run tries every pair against every 1:1 mirror unit and keeps the pair of least gate area that leaves headroom at every corner. Headroom is checked at the largest tail current of the linearity range, which is eq. (23) at 15 MHz with the corner's MIM and 10% on top for the delays and loads the equation leaves out (36 uA at ss and 0 C). The saturation voltage is the EKV one, 2 Ut sqrt(IC + 1/4) + 3 Ut, at which a device has lost a few percent of its current. The plan's 16/0.5 um pair and 20/1 um tail miss it by 79 mV at ss and 0 C, so the run picks nr_pair_l (32/0.5 um) and the 40/1 um unit of nr_mirror1_l (design review S2).

The discharge switch is 1.5 um wide, ten times the kit's smallest width, so that the planted tenth-width switch can be drawn. Its length is interpolated between the two measured lengths for 600 Ohm at ss and 0 C, which gives 0.23 um.

## What the run checks

Every check has a margin, and the run fails when one is negative: the trim range, step and carry against the specification's trim row, Tswitch against T/4, the release lead and the ramp after each VREF1 crossing (review R3), 5 RC of M3 within a third of the 15 MHz window (review R7), the headroom of the tail and of M1, and the supply current at tt. The jitter sum is printed against the stretch row and gates nothing.

The sizing is then held to sizing/stage_op.sp, one stage with its reference, replica, tail, pair and M3, and the whole string, at 5, 10 and 15 MHz and at the headroom current. ngspice must agree with the sizing on the tail current (2%), the pair's source voltage (20 mV), gm0 (10%), VREF1 and VREF2 (1 mV), the string current (1%) and M3's on-resistance (10%). gm0 comes from a 2 mV step of the M2 gate around balance, not from the model's own gm, so it is a second measurement of the quantity.

## Estimates and gaps

- The comparator's input capacitance is not yet in Cpar, because the comparator is drawn with the schematic of the whole clock.
- The 3.5 ns from comparator to switch is the plan's figure. The run gives the window that the delay must fall in at 15 MHz (no lower bound with our pair, and at most 6.8 ns at ff and 85 C), and the clock's schematic must meet it.
- The latch, logic and driver-chain currents in the supply budget are the plan's estimates.
- The jitter sum leaves out the comparators that time the CLK edges.
- The fits are made at one drain voltage, so channel-length modulation is not in the model. The stage deck sees it, and its tail currents stay within 1.4% of Icontrol/2.
