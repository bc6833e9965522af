# Period study testbench: code 25 for 2.4 us after EN, then the mirror's
# input at 1.5 times; the measurement is bench/period_study.ctl

nr::schematic::clock_bench tb_period_study period_study
