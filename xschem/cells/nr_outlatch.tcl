# Output SR latch of two NOR gates, set by dis(3) and reset by dis(1)

nr::schematic::cell nr_outlatch {
    ports {S in R in Q out VDD inout VSS inout}
    instances {
        XQ {nr_nor2 A R B QB Y Q VDD VDD VSS VSS}
        XQB {nr_nor2 A S B Q Y QB VDD VDD VSS VSS}
    }
}
