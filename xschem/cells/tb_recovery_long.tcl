# Recovery testbench, long form (make long): every named state with the
# latch clear and set and the three EN pulses at both points, and the late
# edge bisected in six steps

nr::schematic::recovery_bench tb_recovery_long {
    {let run_10 = 0} {let run_10 = 1}
    {compose run_cases values 0 6 7 8 17}
    {compose run_cases values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21}
    {let late_steps = 3} {let late_steps = 6}
}
