* a dummy finger that Magic wrote with as=0 ps=0 beside one with areas
.subckt zero_area S VDD
X0 S S S VDD sg13_lv_pmos ad=0.84p pd=4.42u as=0 ps=0 w=4u l=0.5u pre_layout=0
X1 S S S VDD sg13_lv_pmos ad=0.84p pd=4.42u as=0.84p ps=4.42u w=4u l=0.5u pre_layout=0
.ends zero_area
