# Carry testbench: the trim sweep over both sides of every binary carry, for
# the mismatch samples, one period measured a code; the measurement is
# bench/trim.ctl with its list of codes replaced

nr::schematic::clock_bench tb_trimcarry trim {
    {compose codes values 63 25 31 32 15 16 7 8 4 3 2 1 0}
    {compose codes values 31 32 15 16 7 8 4 3 2 1 0}
    {let measured_periods = 2} {let measured_periods = 1}
}
