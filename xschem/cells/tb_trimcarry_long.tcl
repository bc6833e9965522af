# Carry testbench, long form (make long): all 64 codes in each mismatch
# sample, one period measured a code; the measurement is bench/trim.ctl
# with its list replaced

set codes [lreverse [lsearch -all [lrepeat 64 x] x]]

nr::schematic::clock_bench tb_trimcarry_long trim [list \
    {compose codes values 63 25 31 32 15 16 7 8 4 3 2 1 0} \
    "compose codes values [join $codes { }]" \
    {let measured_periods = 2} {let measured_periods = 1}]
