# Trim sweep testbench: the short set of codes in one transient at the sizing's
# Icontrol; the measurement switches the trim sources between codes
# (bench/trim.ctl)

nr::schematic::clock_bench tb_trimsweep trim
