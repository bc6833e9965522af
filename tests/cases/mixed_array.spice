* nr_caparray_stage, extracted by Magic
.subckt nr_caparray_stage C1 C2 C3 C4 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VSS
X0 b1_0 TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
X1 C1 b1_0 cap_cmim l=2.75u w=2.75u
X2 C2 VSS cap_cmim l=2.75u w=2.75u
.ends
