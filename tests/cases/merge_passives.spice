* nr_passives, extracted by Magic
.subckt nr_passives C1 C2 TRIM0 R1
+ VSS
X0 net_a TRIM0 VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X1 C1 net_a cap_cmim l=2.58u w=2.58u
* the second switch finger, written over two lines
X2 net_a TRIM0 VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u
+ as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X3 C2 VSS cap_cmim l=2.58u w=2.58u
X4 R1 C1
+ VSS rppd w=0.5u l=15.4u b=0
R0 C2 R1 12.5
Cw0 net_a VSS 8.06e-14
Cw1 C1 C2 4.5108e-16
.ends nr_passives
