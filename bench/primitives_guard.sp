ninramp primitives: capacitance of the guard rings at 1 MHz

* Each ring's supply pin is driven with 1 V at 1 MHz and its capacitance is
* read from the current in its source. An n-well ring's is its capacitance
* to the substrate, which is ground here. A substrate ring is the
* substrate's own tie, so anything it reads is a stray capacitance.

Vn_s n_s 0 dc {vdd} ac 1
Xn_s n_s nr_guard_n_s
Vn_m n_m 0 dc {vdd} ac 1
Xn_m n_m nr_guard_n_m
Vn_l n_l 0 dc {vdd} ac 1
Xn_l n_l nr_guard_n_l

Vp_s p_s 0 dc 0 ac 1
Xp_s p_s nr_guard_p_s
Vp_m p_m 0 dc 0 ac 1
Xp_m p_m nr_guard_p_m
Vp_l p_l 0 dc 0 ac 1
Xp_l p_l nr_guard_p_l

.control
ac lin 1 1meg 1meg

* femtofarads from the current at 1 MHz
let to_ff = 1e15 / (2 * pi * 1e6)
let guard_n_s_cap_ff = abs(imag(vn_s#branch)) * to_ff
let guard_n_m_cap_ff = abs(imag(vn_m#branch)) * to_ff
let guard_n_l_cap_ff = abs(imag(vn_l#branch)) * to_ff
let guard_p_s_cap_ff = abs(imag(vp_s#branch)) * to_ff
let guard_p_m_cap_ff = abs(imag(vp_m#branch)) * to_ff
let guard_p_l_cap_ff = abs(imag(vp_l#branch)) * to_ff

print guard_n_s_cap_ff guard_n_m_cap_ff guard_n_l_cap_ff
print guard_p_s_cap_ff guard_p_m_cap_ff guard_p_l_cap_ff
.endc
.end
