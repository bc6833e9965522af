ninramp primitives: tap ratios and resistance of the rppd dividers

* Each string runs from HI at vdd to LO at 0 V through a 0 V source that
* reads its current; the substrate ties sit on ground.

Vhi_s hi_s 0 {vdd}
Vlo_s lo_s 0 0
Xdivider_s hi_s lo_s t3_s t6_s t9_s 0 nr_divider_s

Vhi_m hi_m 0 {vdd}
Vlo_m lo_m 0 0
Xdivider_m hi_m lo_m t3_m t10_m 0 nr_divider_m

Vhi_l hi_l 0 {vdd}
Vlo_l lo_l 0 0
Xdivider_l hi_l lo_l t6_l t20_l 0 nr_divider_l

.control
op

let span_s = v(hi_s) - v(lo_s)
let span_m = v(hi_m) - v(lo_m)
let span_l = v(hi_l) - v(lo_l)

* ratios and their error from k/N
let divider_s_t3_ratio = (v(t3_s) - v(lo_s)) / span_s
let divider_s_t6_ratio = (v(t6_s) - v(lo_s)) / span_s
let divider_s_t9_ratio = (v(t9_s) - v(lo_s)) / span_s
let divider_m_t3_ratio = (v(t3_m) - v(lo_m)) / span_m
let divider_m_t10_ratio = (v(t10_m) - v(lo_m)) / span_m
let divider_l_t6_ratio = (v(t6_l) - v(lo_l)) / span_l
let divider_l_t20_ratio = (v(t20_l) - v(lo_l)) / span_l

let divider_s_t3_error_pct = 100 * (divider_s_t3_ratio * 12 / 3 - 1)
let divider_s_t6_error_pct = 100 * (divider_s_t6_ratio * 12 / 6 - 1)
let divider_s_t9_error_pct = 100 * (divider_s_t9_ratio * 12 / 9 - 1)
let divider_m_t3_error_pct = 100 * (divider_m_t3_ratio * 30 / 3 - 1)
let divider_m_t10_error_pct = 100 * (divider_m_t10_ratio * 30 / 10 - 1)
let divider_l_t6_error_pct = 100 * (divider_l_t6_ratio * 60 / 6 - 1)
let divider_l_t20_error_pct = 100 * (divider_l_t20_ratio * 60 / 20 - 1)

* worst tap of each string
compose errors_s values divider_s_t3_error_pct divider_s_t6_error_pct divider_s_t9_error_pct
compose errors_m values divider_m_t3_error_pct divider_m_t10_error_pct
compose errors_l values divider_l_t6_error_pct divider_l_t20_error_pct
let divider_s_worst_error_pct = vecmax(abs(errors_s))
let divider_m_worst_error_pct = vecmax(abs(errors_m))
let divider_l_worst_error_pct = vecmax(abs(errors_l))

* string current and resistance
let divider_s_current_ua = i(Vlo_s) * 1e6
let divider_m_current_ua = i(Vlo_m) * 1e6
let divider_l_current_ua = i(Vlo_l) * 1e6
let divider_s_resistance_kohm = span_s / i(Vlo_s) / 1e3
let divider_m_resistance_kohm = span_m / i(Vlo_m) / 1e3
let divider_l_resistance_kohm = span_l / i(Vlo_l) / 1e3

print divider_s_t3_ratio divider_s_t6_ratio divider_s_t9_ratio
print divider_m_t3_ratio divider_m_t10_ratio
print divider_l_t6_ratio divider_l_t20_ratio
print divider_s_t3_error_pct divider_s_t6_error_pct divider_s_t9_error_pct
print divider_m_t3_error_pct divider_m_t10_error_pct
print divider_l_t6_error_pct divider_l_t20_error_pct
print divider_s_worst_error_pct divider_m_worst_error_pct divider_l_worst_error_pct
print divider_s_current_ua divider_m_current_ua divider_l_current_ua
print divider_s_resistance_kohm divider_m_resistance_kohm divider_l_resistance_kohm
.endc
.end
