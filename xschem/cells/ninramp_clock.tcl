# The trimmed coupled-sawtooth clock

nr::schematic::cell ninramp_clock {
    ports {VDD inout VSS inout ICTL inout EN in TRIM[5:0] in CLK out}
    instances {
        XBIAS {nr_bias VDD VDD VSS VSS ICTL ICTL EN EN ENB ENB VREF1 VREF1 RAILA RAILA RAILB RAILB IWD IWD}
        XVREF {nr_vref VDD VDD VSS VSS VREF1 VREF1 VREF2 VREF2}
        XCORE {nr_core VDD VDD VSS VSS RAILA RAILA RAILB RAILB VREF1 VREF1 VREF2 VREF2 EN EN ENB ENB
               IWD IWD TRIM[5:0] TRIM[5:0] DIS1 DIS1 DIS3 DIS3}
        XLATCH {nr_outlatch S DIS3 R DIS1 CLEAR ENB Q Q VDD VDD VSS VSS}
        XDRIVER {nr_driver A Q Y CLK VDD VDD VSS VSS}
    }
}
