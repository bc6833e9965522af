# Inverter of the clock's logic, minimum length

nr::schematic::cell nr_inv {
    ports {A in Y out VDD inout VSS inout}
    instances {
        MN {nmos D Y G A S VSS B VSS w 0.3 l 0.13}
        MP {pmos D Y G A S VDD B VDD w 0.6 l 0.13}
    }
}
