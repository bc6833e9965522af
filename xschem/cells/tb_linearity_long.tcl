# Control-curve testbench, long form (make long): fifteen points over 5 to
# 15 MHz in one transient; the measurement is bench/linearity.ctl with its
# targets replaced

nr::schematic::clock_bench tb_linearity_long linearity {
    {compose point_targets values 15.15e6 13.333e6 11.667e6 8.333e6 6.667e6 4.95e6}
    {compose point_targets values 15.15e6 14.286e6 13.571e6 12.857e6 12.143e6 11.429e6 10.714e6 9.286e6 8.571e6 7.857e6 7.143e6 6.429e6 5.714e6 4.95e6}
}
