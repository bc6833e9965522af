* a switch whose line lost its bulk and model
.subckt garbled D G S VSS
X0 D G S VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X1 D G sg13_lv_nmos w=0.3u l=0.13u
.ends garbled
