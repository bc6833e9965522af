# Four-input NAND

nr::schematic::cell nr_nand4 {
    ports {A in B in C in D in Y out VDD inout VSS inout}
    instances {
        MNA {nmos D Y G A S M1 B VSS w 1.2 l 0.13}
        MNB {nmos D M1 G B S M2 B VSS w 1.2 l 0.13}
        MNC {nmos D M2 G C S M3 B VSS w 1.2 l 0.13}
        MND {nmos D M3 G D S VSS B VSS w 1.2 l 0.13}
        MPA {pmos D Y G A S VDD B VDD w 0.6 l 0.13}
        MPB {pmos D Y G B S VDD B VDD w 0.6 l 0.13}
        MPC {pmos D Y G C S VDD B VDD w 0.6 l 0.13}
        MPD {pmos D Y G D S VDD B VDD w 0.6 l 0.13}
    }
}
