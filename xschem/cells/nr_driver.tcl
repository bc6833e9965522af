# Output driver: four inverters tapering up by about four into 1 pF

nr::schematic::cell nr_driver {
    ports {A in Y out VDD inout VSS inout}
    instances {
        MN1 {nmos D Y1 G A S VSS B VSS w 0.3 l 0.13}
        MP1 {pmos D Y1 G A S VDD B VDD w 0.75 l 0.13}
        MN2 {nmos D Y2 G Y1 S VSS B VSS w 1.5 l 0.13}
        MP2 {pmos D Y2 G Y1 S VDD B VDD w 3.75 l 0.13 ng 2}
        MN3 {nmos D Y3 G Y2 S VSS B VSS w 6 l 0.13 ng 2}
        MP3 {pmos D Y3 G Y2 S VDD B VDD w 15 l 0.13 ng 4}
        MN4 {nmos D Y G Y3 S VSS B VSS w 6 l 0.13 ng 4}
        MP4 {pmos D Y G Y3 S VDD B VDD w 15 l 0.13 ng 8}
    }
}
