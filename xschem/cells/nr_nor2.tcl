# Two-input NOR

nr::schematic::cell nr_nor2 {
    ports {A in B in Y out VDD inout VSS inout}
    instances {
        MNA {nmos D Y G A S VSS B VSS w 0.3 l 0.13}
        MNB {nmos D Y G B S VSS B VSS w 0.3 l 0.13}
        MPA {pmos D M G A S VDD B VDD w 1.2 l 0.13}
        MPB {pmos D Y G B S M B VDD w 1.2 l 0.13}
    }
}
