# Carry testbench: the trim sweep over both sides of every binary carry and
# the ends of the range, for the mismatch samples

nr::schematic::clock_bench tb_trimcarry trim {
    {compose codes values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63}
    {compose codes values 0 1 3 4 7 8 15 16 24 25 26 31 32 47 48 62 63}
}
