# Clock testbench: EN low for 50 ns, start-up at code 25, the trim code
# switched in, then the trimmed clock into 1 pF, all in one transient; the
# measurement is bench/clock.ctl
#
# At ss and 0 C the operating point went singular in the VREF string with
# some orderings of the netlist; nodesets on VREF1 and VREF2 settle it. A
# 1 TOhm shunt on every node (rshunt) settled it too, and was dropped because
# transients stopped on a time step too small with it as without it.
#
# A 0.1 fF capacitor on every node (cshunt) let two mismatch samples through
# that had stopped on a time step too small with Gear. Others stopped all the
# same until the tolerances of bench/clock.ctl were relaxed, so it helps and
# does not cure. A node of the layout will carry far more than 0.1 fF.
#
# The user's sink on ICTL is an NMOS mirror of 16/4 um from an ideal source
# at the sizing's Icontrol, as a user would build it. With an ideal source on
# the pin, and 1 pF and 100 MOhm beside it, transients stopped on a time step
# too small in about one mismatch sample in ten, each time blamed on ICTL.
# Without the 1 pF on the mirror's gate line (NREF) the recovery bench's
# 20 ns EN pulse at 5 MHz stopped on a time step too small at ff and 85 C,
# blamed on NREF; with it, or with reltol 1e-4, or with a 0.25 ns maximum
# step, the case ran.

set sizes [nr::schematic::sizes]
set ratio [dict get $sizes capacitor trim_ratio]

nr::schematic::clock_bench tb_clock clock [list "let trim_a = 95" "let trim_a = $ratio"]
