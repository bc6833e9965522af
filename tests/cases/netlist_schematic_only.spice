* schematic of two inverters whose cell is drawn in layout
.subckt outer A Y VDD VSS
XI1 A M VDD VSS inner
XI2 M Y VDD VSS inner
XR Y
+ VSS VSS rppd w=0.5e-6 l=15.4e-6 m=1 b=0
.ends
