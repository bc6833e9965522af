ninramp primitives: capacitance of the unit MIM arrays at 1 MHz

* Each capacitor is read from the AC current that its top plate's drive
* pushes through its bottom plate's 0 V source, and the total from the
* current into the top plate with every other net at AC ground. The stage
* array is held at codes 0, 2^k - 1 and 2^k of every bit k, and 63, one
* instance a code, with the TRIM inputs tied to the rails.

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

* stage array at the codes of the sizing's table, one instance a code,
* each stage read through its own 0 V source from a drive node that is
* stepped once a pass
Vd1 d1 0 dc 0 ac 1
Vd2 d2 0 dc 0 ac 0
Vd3 d3 0 dc 0 ac 0
Vd4 d4 0 dc 0 ac 0
Xcode0 c1_0 c2_0 c3_0 c4_0 0 0 0 0 0 0 0 nr_caparray_stage
Vm1_0 d1 c1_0 0
Vm2_0 d2 c2_0 0
Vm3_0 d3 c3_0 0
Vm4_0 d4 c4_0 0
Xcode1 c1_1 c2_1 c3_1 c4_1 vdd 0 0 0 0 0 0 nr_caparray_stage
Vm1_1 d1 c1_1 0
Vm2_1 d2 c2_1 0
Vm3_1 d3 c3_1 0
Vm4_1 d4 c4_1 0
Xcode2 c1_2 c2_2 c3_2 c4_2 0 vdd 0 0 0 0 0 nr_caparray_stage
Vm1_2 d1 c1_2 0
Vm2_2 d2 c2_2 0
Vm3_2 d3 c3_2 0
Vm4_2 d4 c4_2 0
Xcode3 c1_3 c2_3 c3_3 c4_3 vdd vdd 0 0 0 0 0 nr_caparray_stage
Vm1_3 d1 c1_3 0
Vm2_3 d2 c2_3 0
Vm3_3 d3 c3_3 0
Vm4_3 d4 c4_3 0
Xcode4 c1_4 c2_4 c3_4 c4_4 0 0 vdd 0 0 0 0 nr_caparray_stage
Vm1_4 d1 c1_4 0
Vm2_4 d2 c2_4 0
Vm3_4 d3 c3_4 0
Vm4_4 d4 c4_4 0
Xcode7 c1_7 c2_7 c3_7 c4_7 vdd vdd vdd 0 0 0 0 nr_caparray_stage
Vm1_7 d1 c1_7 0
Vm2_7 d2 c2_7 0
Vm3_7 d3 c3_7 0
Vm4_7 d4 c4_7 0
Xcode8 c1_8 c2_8 c3_8 c4_8 0 0 0 vdd 0 0 0 nr_caparray_stage
Vm1_8 d1 c1_8 0
Vm2_8 d2 c2_8 0
Vm3_8 d3 c3_8 0
Vm4_8 d4 c4_8 0
Xcode15 c1_15 c2_15 c3_15 c4_15 vdd vdd vdd vdd 0 0 0 nr_caparray_stage
Vm1_15 d1 c1_15 0
Vm2_15 d2 c2_15 0
Vm3_15 d3 c3_15 0
Vm4_15 d4 c4_15 0
Xcode16 c1_16 c2_16 c3_16 c4_16 0 0 0 0 vdd 0 0 nr_caparray_stage
Vm1_16 d1 c1_16 0
Vm2_16 d2 c2_16 0
Vm3_16 d3 c3_16 0
Vm4_16 d4 c4_16 0
Xcode31 c1_31 c2_31 c3_31 c4_31 vdd vdd vdd vdd vdd 0 0 nr_caparray_stage
Vm1_31 d1 c1_31 0
Vm2_31 d2 c2_31 0
Vm3_31 d3 c3_31 0
Vm4_31 d4 c4_31 0
Xcode32 c1_32 c2_32 c3_32 c4_32 0 0 0 0 0 vdd 0 nr_caparray_stage
Vm1_32 d1 c1_32 0
Vm2_32 d2 c2_32 0
Vm3_32 d3 c3_32 0
Vm4_32 d4 c4_32 0
Xcode63 c1_63 c2_63 c3_63 c4_63 vdd vdd vdd vdd vdd vdd 0 nr_caparray_stage
Vm1_63 d1 c1_63 0
Vm2_63 d2 c2_63 0
Vm3_63 d3 c3_63 0
Vm4_63 d4 c4_63 0

.control
* one pass a driven plate, then every figure from the four plots
ac lin 1 1meg 1meg
alter @Vpa_s[acmag] = 0
alter @Vpb_s[acmag] = 1
alter @Vpa_l[acmag] = 0
alter @Vpb_l[acmag] = 1
alter @Vd1[acmag] = 0
alter @Vd2[acmag] = 1
ac lin 1 1meg 1meg
alter @Vpb_l[acmag] = 0
alter @Vpc_l[acmag] = 1
alter @Vd2[acmag] = 0
alter @Vd3[acmag] = 1
ac lin 1 1meg 1meg
alter @Vpc_l[acmag] = 0
alter @Vpd_l[acmag] = 1
alter @Vd3[acmag] = 0
alter @Vd4[acmag] = 1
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
print caparray_s_a_ff caparray_s_b_ff caparray_s_a_total_ff
print caparray_l_a_ff caparray_l_b_ff caparray_l_c_ff caparray_l_d_ff

* stage s of every code from pass s
foreach code 0 1 2 3 4 7 8 15 16 31 32 63
  let stage_c1_code{$code}_ff = abs(imag(ac1.vm1_{$code}#branch)) * to_ff
  let stage_c2_code{$code}_ff = abs(imag(ac2.vm2_{$code}#branch)) * to_ff
  let stage_c3_code{$code}_ff = abs(imag(ac3.vm3_{$code}#branch)) * to_ff
  let stage_c4_code{$code}_ff = abs(imag(ac4.vm4_{$code}#branch)) * to_ff
  print stage_c1_code{$code}_ff stage_c2_code{$code}_ff stage_c3_code{$code}_ff stage_c4_code{$code}_ff
end

* matching of the arrays
let caparray_s_match_pct = 200 * (caparray_s_a_ff - caparray_s_b_ff) / (caparray_s_a_ff + caparray_s_b_ff)
let l_mean = (caparray_l_a_ff + caparray_l_b_ff + caparray_l_c_ff + caparray_l_d_ff) / 4
let l_high = max(max(caparray_l_a_ff, caparray_l_b_ff), max(caparray_l_c_ff, caparray_l_d_ff))
let l_low = min(min(caparray_l_a_ff, caparray_l_b_ff), min(caparray_l_c_ff, caparray_l_d_ff))
let caparray_l_spread_pct = 100 * (l_high - l_low) / l_mean
let stage_mean = (stage_c1_code63_ff + stage_c2_code63_ff + stage_c3_code63_ff + stage_c4_code63_ff) / 4
let stage_high = max(max(stage_c1_code63_ff, stage_c2_code63_ff), max(stage_c3_code63_ff, stage_c4_code63_ff))
let stage_low = min(min(stage_c1_code63_ff, stage_c2_code63_ff), min(stage_c3_code63_ff, stage_c4_code63_ff))
let stage_spread_pct = 100 * (stage_high - stage_low) / stage_mean
print caparray_s_match_pct caparray_l_spread_pct stage_spread_pct

* trim steps of each stage: the carry from 31 to 32 over the step from 0 to
* 1, the one farthest from 1 of the four stages, and the largest step of the
* table over the capacitance below it
let stage_carry_ratio = 1
let stage_step_max_pct = 0
foreach stage 1 2 3 4
  let lsb = stage_c{$stage}_code1_ff - stage_c{$stage}_code0_ff
  let carry = stage_c{$stage}_code32_ff - stage_c{$stage}_code31_ff
  let ratio = carry / lsb
  let stage{$stage}_carry_ratio = ratio
  if abs(ratio - 1) > abs(stage_carry_ratio - 1)
    let stage_carry_ratio = ratio
  end
  let step_pct = 100 * lsb / stage_c{$stage}_code0_ff
  let stage_step_max_pct = max(stage_step_max_pct, step_pct)
  let step_pct = 100 * (stage_c{$stage}_code2_ff - stage_c{$stage}_code1_ff) / stage_c{$stage}_code1_ff
  let stage_step_max_pct = max(stage_step_max_pct, step_pct)
  let step_pct = 100 * (stage_c{$stage}_code4_ff - stage_c{$stage}_code3_ff) / stage_c{$stage}_code3_ff
  let stage_step_max_pct = max(stage_step_max_pct, step_pct)
  let step_pct = 100 * (stage_c{$stage}_code8_ff - stage_c{$stage}_code7_ff) / stage_c{$stage}_code7_ff
  let stage_step_max_pct = max(stage_step_max_pct, step_pct)
  let step_pct = 100 * (stage_c{$stage}_code16_ff - stage_c{$stage}_code15_ff) / stage_c{$stage}_code15_ff
  let stage_step_max_pct = max(stage_step_max_pct, step_pct)
  let step_pct = 100 * carry / stage_c{$stage}_code31_ff
  let stage_step_max_pct = max(stage_step_max_pct, step_pct)
end
let stage_step_code0_pct = 100 * (stage_c1_code1_ff - stage_c1_code0_ff) / stage_c1_code0_ff
let stage_range_ratio = stage_c1_code63_ff / stage_c1_code0_ff
print stage1_carry_ratio stage2_carry_ratio stage3_carry_ratio stage4_carry_ratio stage_carry_ratio
print stage_step_max_pct stage_step_code0_pct stage_range_ratio
.endc
.end
