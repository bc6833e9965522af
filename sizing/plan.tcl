# Design choices of the clock that the sizing starts from. Lengths in um,
# currents in A, capacitances in F, times in s.
#
# The pair and the tail unit are picked from the library's pairs and 1:1
# mirrors. The discharge switch is ten times the kit's smallest lv NMOS
# width wide, so that the planted tenth-width switch can still be drawn, and
# its length is chosen for the on-resistance between the two characterised
# lengths. Eq. (23) leaves out the delays and the comparator and wiring load,
# so the headroom is checked at 10% more current than it gives for 15 MHz.
#
# The stage capacitor comes from the drawn array's capacitance table
# (sizing/array_table.tcl). The run tries each trim unit side of trim units,
# each default code from the first to the last of codes, and C0 MIM heights
# between the two of heights (um), and keeps the centred design of the
# widest window whose headroom stays positive with the stage capacitance
# model_tolerance higher: the test of the model against the redrawn array's
# bench allows that much. icontrol is the current at which the devices are
# characterised; the clock's Icontrol comes from the stage capacitance.
#
# fixed_time is the part of the period that does not scale with Icontrol
# (comparator, logic, release), as the tracking bench measured it on the
# schematic in the two-core CI run on commit e4d0933: 0.38, 0.08 and 1.35 ns.
#
# The watchdog fires after about 2.5 nominal periods, and must stay within 2
# to 3 periods everywhere. Its capacitor need not track the stage capacitors,
# so it must still outlast code 63 at the typical MIM with the stage MIM 10%
# high.

return {
    frequency 10e6
    frequency_low 5e6
    frequency_high 15e6
    icontrol 40e-6
    stages 4

    string {units 30 vref1_units 10 vref2_units 3 current 5e-6 width 0.5 decoupling 2e-12}

    trim {bits 6 units {2.58 2.65 2.7 2.75 2.83} codes {16 36} heights {5 80} model_tolerance 0.03}

    fixed_time {tt 0.38e-9 ss_cold 0.08e-9 ff_hot 1.35e-9}

    pair_cells {nr_pair_s nr_pair_m nr_pair_l}
    tail_cells {nr_mirror1_s nr_mirror1_m nr_mirror1_l}
    reference_units 2
    replica_units 2
    current_allowance 0.1

    switch {w 1.5 l_short 0.13 l_long 0.26 ron 600 corner ss_cold}
    comparator_current 10e-6
    comparator {input {w 8 l 1 nf 2}}

    release_delay 3.5e-9
    logic_current 5e-6
    chain_current 10e-6
    load 1e-12

    watchdog {
        periods 2.5 periods_min 2.0 periods_max 3.0 w 1.25 l 1
        sense {n {w 0.3 l 0.13} p {w 0.6 l 0.13}}
        mim_allowance 1.1
    }
}
