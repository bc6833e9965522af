ninramp primitives: DC balance of the differential pairs and current mirrors

* Pairs: tail current into S, both gates at VREF1, both drains held at 0.2 V.
* Mirrors: reference current out of IN, OUT held at V(IN) so both sides see
* the same drain-source voltage.

VDD vdd 0 {vdd}
VREF1 vref1 0 0.4
VDRAIN vdrain 0 0.2

* pairs
Itail_s vdd s_s 10u
Vda_s da_s vdrain 0
Vdb_s db_s vdrain 0
Xpair_s da_s db_s vref1 vref1 s_s vdd 0 nr_pair_s

Itail_m vdd s_m 20u
Vda_m da_m vdrain 0
Vdb_m db_m vdrain 0
Xpair_m da_m db_m vref1 vref1 s_m vdd 0 nr_pair_m

Itail_l vdd s_l 40u
Vda_l da_l vdrain 0
Vdb_l db_l vdrain 0
Xpair_l da_l db_l vref1 vref1 s_l vdd 0 nr_pair_l

* 1:1 mirrors
Iref1_s in1_s 0 4u
Eout1_s force1_s 0 in1_s 0 1
Vout1_s out1_s force1_s 0
Xmirror1_s in1_s out1_s vdd 0 nr_mirror1_s

Iref1_m in1_m 0 20u
Eout1_m force1_m 0 in1_m 0 1
Vout1_m out1_m force1_m 0
Xmirror1_m in1_m out1_m vdd 0 nr_mirror1_m

Iref1_l in1_l 0 40u
Eout1_l force1_l 0 in1_l 0 1
Vout1_l out1_l force1_l 0
Xmirror1_l in1_l out1_l vdd 0 nr_mirror1_l

* 1:2 mirrors
Iref2_s in2_s 0 4u
Eout2_s force2_s 0 in2_s 0 1
Vout2_s out2_s force2_s 0
Xmirror2_s in2_s out2_s vdd 0 nr_mirror2_s

Iref2_m in2_m 0 20u
Eout2_m force2_m 0 in2_m 0 1
Vout2_m out2_m force2_m 0
Xmirror2_m in2_m out2_m vdd 0 nr_mirror2_m

Iref2_l in2_l 0 40u
Eout2_l force2_l 0 in2_l 0 1
Vout2_l out2_l force2_l 0
Xmirror2_l in2_l out2_l vdd 0 nr_mirror2_l

.control
op

let pair_s_imbalance_pct = 100 * (i(Vda_s) - i(Vdb_s)) / (i(Vda_s) + i(Vdb_s))
let pair_m_imbalance_pct = 100 * (i(Vda_m) - i(Vdb_m)) / (i(Vda_m) + i(Vdb_m))
let pair_l_imbalance_pct = 100 * (i(Vda_l) - i(Vdb_l)) / (i(Vda_l) + i(Vdb_l))
let pair_s_vsg = v(s_s) - 0.4
let pair_m_vsg = v(s_m) - 0.4
let pair_l_vsg = v(s_l) - 0.4

let mirror1_s_error_pct = 100 * (i(Vout1_s) / 4u - 1)
let mirror1_m_error_pct = 100 * (i(Vout1_m) / 20u - 1)
let mirror1_l_error_pct = 100 * (i(Vout1_l) / 40u - 1)
let mirror2_s_error_pct = 100 * (i(Vout2_s) / 8u - 1)
let mirror2_m_error_pct = 100 * (i(Vout2_m) / 40u - 1)
let mirror2_l_error_pct = 100 * (i(Vout2_l) / 80u - 1)

print pair_s_imbalance_pct pair_m_imbalance_pct pair_l_imbalance_pct
print pair_s_vsg pair_m_vsg pair_l_vsg
print mirror1_s_error_pct mirror1_m_error_pct mirror1_l_error_pct
print mirror2_s_error_pct mirror2_m_error_pct mirror2_l_error_pct
.endc
.end
