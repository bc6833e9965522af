# Tracking testbench: the clock bench's trim, then the mirror's input at
# 1.5 times for the 15 MHz figure, and away from 27 C the code of a 27 C trim
# run at the corner's temperature; the measurement is bench/clock.ctl with
# its tracking part switched on

set sizes [nr::schematic::sizes]
set ratio [dict get $sizes capacitor trim_ratio]

nr::schematic::clock_bench tb_tracking clock [list \
    "let trim_a = 95" "let trim_a = $ratio" \
    "let track = 0" "let track = 1"]
