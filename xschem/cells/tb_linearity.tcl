# Control-curve testbench: Icontrol stepped over 5 to 15 MHz at code 25,
# with the clock bench's sink, nodesets and shunt; the measurement and the
# fit are bench/linearity.ctl

nr::schematic::clock_bench tb_linearity linearity
