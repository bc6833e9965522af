* a device with a multiplier, which the merge must never meet
.subckt multiplier D G S VSS
X0 D G S VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u m=2 pre_layout=0
.ends multiplier
