# Slow inverter of the watchdog's clear-pulse delay: long channels give a
# delay of about a nanosecond a stage into the next one's gate

nr::schematic::cell nr_slowinv {
    ports {A in Y out VDD inout VSS inout}
    instances {
        MN {nmos D Y G A S VSS B VSS w 0.3 l 2}
        MP {pmos D Y G A S VDD B VDD w 0.6 l 2}
    }
}
