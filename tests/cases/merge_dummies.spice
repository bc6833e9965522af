* an active pmos between dummies on its source and on the supply
.subckt dummies D G S VDD
X0 S S S VDD sg13_lv_pmos ad=0.84p pd=4.42u as=0.84p ps=4.42u w=4u l=0.5u pre_layout=0
X1 D G S VDD sg13_lv_pmos ad=0.84p pd=4.42u as=0.84p ps=4.42u w=4u l=0.5u pre_layout=0
X2 S S S VDD sg13_lv_pmos ad=0.84p pd=4.42u as=0.84p ps=4.42u w=4u l=0.5u pre_layout=0
X3 VDD VDD VDD VDD sg13_lv_pmos ad=0.84p pd=4.42u as=0.84p ps=4.42u w=4u l=0.5u pre_layout=0
.ends dummies
