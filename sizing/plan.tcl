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

    trim {bits 6 default 25 x 0.0105}

    pair_cells {nr_pair_s nr_pair_m nr_pair_l}
    tail_cells {nr_mirror1_s nr_mirror1_m nr_mirror1_l}
    reference_units 2
    replica_units 2
    current_allowance 0.1

    switch {w 1.5 l_short 0.13 l_long 0.26 ron 600 corner ss_cold}
    comparator_current 10e-6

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
