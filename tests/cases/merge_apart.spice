* one nmos and its neighbours that differ in one thing each
.subckt apart D G G2 S S2 VSS VB VDD
X0 D G S VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=0.13u pre_layout=0
X1 D G S VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=0.15u pre_layout=0
X2 D G2 S VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=0.13u pre_layout=0
X3 D G S2 VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=0.13u pre_layout=0
X4 D G S VB sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=0.13u pre_layout=0
X5 D G S VSS sg13_hv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=0.13u pre_layout=0
X6 D G S VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=0.13u pre_layout=1
X7 D G S VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=130n pre_layout=0
X8 D G S VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.6u l=0.13u pre_layout=0
X9 D G S VSS sg13_lv_nmos ad=0.2p pd=2.4u as=0.2p ps=2.4u w=1u l=0.13u ng=2 pre_layout=0
.ends apart
