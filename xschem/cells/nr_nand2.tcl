# Two-input NAND

nr::schematic::cell nr_nand2 {
    ports {A in B in Y out VDD inout VSS inout}
    instances {
        MNA {nmos D Y G A S M B VSS w 0.6 l 0.13}
        MNB {nmos D M G B S VSS B VSS w 0.6 l 0.13}
        MPA {pmos D Y G A S VDD B VDD w 0.6 l 0.13}
        MPB {pmos D Y G B S VDD B VDD w 0.6 l 0.13}
    }
}
