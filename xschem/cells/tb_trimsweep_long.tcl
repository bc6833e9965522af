# Trim sweep testbench, long form (make long): all 64 codes from 63 down to 0
# in one transient; the measurement is bench/trim.ctl with its list replaced

set codes [lreverse [lsearch -all [lrepeat 64 x] x]]

nr::schematic::clock_bench tb_trimsweep_long trim [list \
    {compose codes values 63 25 31 32 15 16 7 8 4 3 2 1 0} \
    "compose codes values [join $codes { }]"]
