* two fingers of one nmos, the second of two gates
.subckt two_fingers D G S VSS
X0 D G S VSS sg13_lv_nmos ad=0.102p pd=1.28u as=86.1f ps=0.83u w=0.3u l=0.13u pre_layout=0
X1 D G S VSS sg13_lv_nmos ad=0.1476p pd=1.54u as=0.1533p ps=1.15u w=0.6u l=0.13u ng=2 pre_layout=0
.ends two_fingers
