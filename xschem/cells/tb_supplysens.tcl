# Supply testbench: the clock at code 25 and a fixed Icontrol, at three
# supply voltages, with the clock bench's sink, nodesets and shunt; the
# measurement is bench/supplysens.ctl

nr::schematic::clock_bench tb_supplysens supplysens
