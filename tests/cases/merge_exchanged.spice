* the second finger has drain and source exchanged
.subckt exchanged D G S VSS
X0 D G S VSS sg13_lv_nmos ad=0.2628p pd=2.18u as=0.1533p ps=1.15u w=0.73u l=0.13u pre_layout=0
X1 S G D VSS sg13_lv_nmos ad=0.1533p pd=1.15u as=0.2628p ps=2.18u w=0.73u l=0.13u pre_layout=0
.ends exchanged
