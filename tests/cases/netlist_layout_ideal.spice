* inner with an ideal resistor
.subckt inner A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.300u l=0.130u ng=1
XMP Y A VDD VDD sg13_lv_pmos w=0.600u l=0.130u ng=1
RLOAD Y VSS 10k
.ends inner
