# Three-input NOR

nr::schematic::cell nr_nor3 {
    ports {A in B in C in Y out VDD inout VSS inout}
    instances {
        MNA {nmos D Y G A S VSS B VSS w 0.3 l 0.13}
        MNB {nmos D Y G B S VSS B VSS w 0.3 l 0.13}
        MNC {nmos D Y G C S VSS B VSS w 0.3 l 0.13}
        MPA {pmos D M1 G A S VDD B VDD w 1.8 l 0.13}
        MPB {pmos D M2 G B S M1 B VDD w 1.8 l 0.13}
        MPC {pmos D Y G C S M2 B VDD w 1.8 l 0.13}
    }
}
