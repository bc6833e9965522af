ninramp primitives: capacitance of the unit MIM arrays at 1 MHz

* Each capacitor is read from the AC current that its top plate's drive
* pushes through its bottom plate's 0 V source, and the total from the
* current into the top plate with every other net at AC ground. The stage
* array is held at trim codes 0, 1, 31, 32 and 63, one instance a code, with
* the TRIM inputs tied to the rails.

VDD vdd 0 {vdd}

* small array: two capacitors
Vpa_s pa_s 0 dc 0 ac 1
Vpb_s pb_s 0 dc 0 ac 0
Vna_s na_s 0 0
Vnb_s nb_s 0 0
Xs pa_s pb_s na_s nb_s 0 nr_caparray_s

* large array: four capacitors
Vpa_l pa_l 0 dc 0 ac 1
Vpb_l pb_l 0 dc 0 ac 0
Vpc_l pc_l 0 dc 0 ac 0
Vpd_l pd_l 0 dc 0 ac 0
Vna_l na_l 0 0
Vnb_l nb_l 0 0
Vnc_l nc_l 0 0
Vnd_l nd_l 0 0
Xl pa_l pb_l pc_l pd_l na_l nb_l nc_l nd_l 0 nr_caparray_l

* stage array, stage 1 driven at five codes
Vc_0 c_0 0 dc 0 ac 1
Xcode0 c_0 0 0 0 0 0 0 0 0 0 0 nr_caparray_stage
Vc_1 c_1 0 dc 0 ac 1
Xcode1 c_1 0 0 0 vdd 0 0 0 0 0 0 nr_caparray_stage
Vc_31 c_31 0 dc 0 ac 1
Xcode31 c_31 0 0 0 vdd vdd vdd vdd vdd 0 0 nr_caparray_stage
Vc_32 c_32 0 dc 0 ac 1
Xcode32 c_32 0 0 0 0 0 0 0 0 vdd 0 nr_caparray_stage

* stage array at code 63, each stage driven in turn
Vs1 s1 0 dc 0 ac 1
Vs2 s2 0 dc 0 ac 0
Vs3 s3 0 dc 0 ac 0
Vs4 s4 0 dc 0 ac 0
Xcode63 s1 s2 s3 s4 vdd vdd vdd vdd vdd vdd 0 nr_caparray_stage

.control
* one pass a driven plate, then every figure from the four plots
ac lin 1 1meg 1meg
alter @Vpa_s[acmag] = 0
alter @Vpb_s[acmag] = 1
alter @Vpa_l[acmag] = 0
alter @Vpb_l[acmag] = 1
alter @Vs1[acmag] = 0
alter @Vs2[acmag] = 1
ac lin 1 1meg 1meg
alter @Vpb_l[acmag] = 0
alter @Vpc_l[acmag] = 1
alter @Vs2[acmag] = 0
alter @Vs3[acmag] = 1
ac lin 1 1meg 1meg
alter @Vpc_l[acmag] = 0
alter @Vpd_l[acmag] = 1
alter @Vs3[acmag] = 0
alter @Vs4[acmag] = 1
ac lin 1 1meg 1meg

* femtofarads from the current at 1 MHz
let to_ff = 1e15 / (2 * pi * 1e6)
let caparray_s_a_ff = abs(imag(ac1.vna_s#branch)) * to_ff
let caparray_s_a_total_ff = abs(imag(ac1.vpa_s#branch)) * to_ff
let caparray_s_b_ff = abs(imag(ac2.vnb_s#branch)) * to_ff
let caparray_l_a_ff = abs(imag(ac1.vna_l#branch)) * to_ff
let caparray_l_b_ff = abs(imag(ac2.vnb_l#branch)) * to_ff
let caparray_l_c_ff = abs(imag(ac3.vnc_l#branch)) * to_ff
let caparray_l_d_ff = abs(imag(ac4.vnd_l#branch)) * to_ff
let stage_c_code0_ff = abs(imag(ac1.vc_0#branch)) * to_ff
let stage_c_code1_ff = abs(imag(ac1.vc_1#branch)) * to_ff
let stage_c_code31_ff = abs(imag(ac1.vc_31#branch)) * to_ff
let stage_c_code32_ff = abs(imag(ac1.vc_32#branch)) * to_ff
let stage_c1_code63_ff = abs(imag(ac1.vs1#branch)) * to_ff
let stage_c2_code63_ff = abs(imag(ac2.vs2#branch)) * to_ff
let stage_c3_code63_ff = abs(imag(ac3.vs3#branch)) * to_ff
let stage_c4_code63_ff = abs(imag(ac4.vs4#branch)) * to_ff

* matching and the trim steps
let caparray_s_match_pct = 200 * (caparray_s_a_ff - caparray_s_b_ff) / (caparray_s_a_ff + caparray_s_b_ff)
let l_mean = (caparray_l_a_ff + caparray_l_b_ff + caparray_l_c_ff + caparray_l_d_ff) / 4
let l_high = max(max(caparray_l_a_ff, caparray_l_b_ff), max(caparray_l_c_ff, caparray_l_d_ff))
let l_low = min(min(caparray_l_a_ff, caparray_l_b_ff), min(caparray_l_c_ff, caparray_l_d_ff))
let caparray_l_spread_pct = 100 * (l_high - l_low) / l_mean
let stage_mean = (stage_c1_code63_ff + stage_c2_code63_ff + stage_c3_code63_ff + stage_c4_code63_ff) / 4
let stage_high = max(max(stage_c1_code63_ff, stage_c2_code63_ff), max(stage_c3_code63_ff, stage_c4_code63_ff))
let stage_low = min(min(stage_c1_code63_ff, stage_c2_code63_ff), min(stage_c3_code63_ff, stage_c4_code63_ff))
let stage_spread_pct = 100 * (stage_high - stage_low) / stage_mean
let stage_lsb_step_ff = stage_c_code1_ff - stage_c_code0_ff
let stage_carry_step_ff = stage_c_code32_ff - stage_c_code31_ff
let stage_carry_ratio = stage_carry_step_ff / stage_lsb_step_ff
let stage_step_code0_pct = 100 * stage_lsb_step_ff / stage_c_code0_ff
let stage_range_ratio = stage_c1_code63_ff / stage_c_code0_ff

print caparray_s_a_ff caparray_s_b_ff caparray_s_a_total_ff caparray_s_match_pct
print caparray_l_a_ff caparray_l_b_ff caparray_l_c_ff caparray_l_d_ff caparray_l_spread_pct
print stage_c_code0_ff stage_c_code1_ff stage_c_code31_ff stage_c_code32_ff
print stage_c1_code63_ff stage_c2_code63_ff stage_c3_code63_ff stage_c4_code63_ff stage_spread_pct
print stage_lsb_step_ff stage_carry_step_ff stage_carry_ratio stage_step_code0_pct stage_range_ratio
.endc
.end
