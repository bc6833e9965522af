# Output SR latch, set by dis(3) and reset by dis(1), and held reset by CLEAR
#
# With EN low neither dis(1) nor dis(3) is high, and the latch would keep
# whatever it held; CLEAR (ENB) holds CLK low while the clock is stopped.
# Without it the operating point with EN low can settle with Q and QB both
# at mid-rail, and the driver then draws 24 uA.

nr::schematic::cell nr_outlatch {
    ports {S in R in CLEAR in Q out VDD inout VSS inout}
    instances {
        XQ {nr_nor3 A R B CLEAR C QB Y Q VDD VDD VSS VSS}
        XQB {nr_nor2 A S B Q Y QB VDD VDD VSS VSS}
    }
}
