# Reference testbench: the clock bench of commit 45f360c, searches and a
# long trimmed run, held against the one-transient clock and tracking benches
# (make clock-compare); the measurement is bench/clock_reference.ctl

nr::schematic::clock_bench tb_clock_reference clock_reference
