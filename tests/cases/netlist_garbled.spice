* two cells of kit devices
.subckt inner A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XC Y VSS cap_cmim w=2.58e-6 l=2.58e-6 m=1
.subckt outer A Y VDD VSS
XI1 A M VDD VSS inner
XI2 M Y VDD VSS inner
XR Y
+ VSS VSS rppd w=0.5e-6 l=15.4e-6 m=1 b=0
.ends
