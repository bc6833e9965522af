# Release gate: Y falls while EN is high and IN is above about 0.5 V
#
# A stack of three NMOS against a 0.67 uA load puts the threshold between
# 0.44 V (ff, 85 C) and 0.63 V (ss, 0 C), above VREF1 at every corner. The
# stack is enabled only while EN is high, so the gate draws nothing in
# running.
#
# The long load's gate sits on VSS. Switched by the inverse of EN, its 20 fF
# of gate-drain capacitance pulled Y low for some 30 ns each time EN rose,
# long enough to clear the preset latch that had just been set.

nr::schematic::cell nr_level {
    ports {IN in EN in Y out VDD inout VSS inout}
    instances {
        MLOAD {pmos D Y G VSS S VDD B VDD w 0.3 l 16}
        MIDLE {pmos D Y G EN S VDD B VDD w 0.3 l 0.13}
        MN1 {nmos D Y G IN S M1 B VSS w 0.3 l 0.13}
        MN2 {nmos D M1 G IN S M2 B VSS w 0.3 l 0.13}
        MN3 {nmos D M2 G IN S M3 B VSS w 0.3 l 0.13}
        MEN {nmos D M3 G EN S VSS B VSS w 0.3 l 0.13}
    }
}
