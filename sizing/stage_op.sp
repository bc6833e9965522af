ninramp sizing: one stage with its bias, the VREF string and a discharge switch that is on

* corner.spice and sizes.spice are written by the sizing run

.include corner.spice
.include sizes.spice

VDD vdd 0 {vdd}

* VREF string, 30 rppd units with taps at 3 and 10 units
.subckt unit a b
XR a b 0 rppd w={string_w*1e-6} l={string_l*1e-6} b=0
.ends
.subckt three a b
X1 a m1 unit
X2 m1 m2 unit
X3 m2 b unit
.ends
.subckt seven a b
X1 a m1 three
X2 m1 m2 three
X3 m2 b unit
.ends
.subckt ten a b
X1 a m seven
X2 m b three
.ends

VSTRING vdd top 0
XTOP1 top mid ten
XTOP2 mid vref1 ten
XMID vref1 vref2 seven
XBOTTOM vref2 0 three

* Bias, tail, pair and discharge switch. Each current point has its own
* copies: M1 carrying the whole tail current, the pair at balance, and the
* pair 1 mV either side of balance.
.subckt stage vdd vref1 prev params: ictl=40u
ICTL y 0 {ictl}
XREF x y vdd vdd sg13_lv_pmos w={reference_w*1e-6} l={tail_l*1e-6} ng={reference_nf}
XREP y vref1 x vdd sg13_lv_pmos w={replica_w*1e-6} l={pair_l*1e-6} ng={replica_nf}
XTAIL t y vdd vdd sg13_lv_pmos w={tail_w*1e-6} l={tail_l*1e-6} ng={tail_nf}
VTAIL t s 0
XM1 d1 vref1 s vdd sg13_lv_pmos w={pair_w*1e-6} l={pair_l*1e-6} ng={pair_nf}
XM2 0 prev s vdd sg13_lv_pmos w={pair_w*1e-6} l={pair_l*1e-6} ng={pair_nf}
VM1 d1 cap 0
XM3 cap vdd 0 0 sg13_lv_nmos w={switch_w*1e-6} l={switch_l*1e-6} ng={switch_nf}
.ends

VUP up vref1 1m
VDOWN down vref1 -1m

X5ON vdd vref1 vdd stage ictl={icontrol_5}
X5BAL vdd vref1 vref1 stage ictl={icontrol_5}
X5UP vdd vref1 up stage ictl={icontrol_5}
X5DOWN vdd vref1 down stage ictl={icontrol_5}

X10ON vdd vref1 vdd stage ictl={icontrol_10}
X10BAL vdd vref1 vref1 stage ictl={icontrol_10}
X10UP vdd vref1 up stage ictl={icontrol_10}
X10DOWN vdd vref1 down stage ictl={icontrol_10}

X15ON vdd vref1 vdd stage ictl={icontrol_15}
X15BAL vdd vref1 vref1 stage ictl={icontrol_15}
X15UP vdd vref1 up stage ictl={icontrol_15}
X15DOWN vdd vref1 down stage ictl={icontrol_15}

* the largest tail current of the headroom check, ramping and at balance
XHON vdd vref1 vdd stage ictl={icontrol_headroom}
XHBAL vdd vref1 vref1 stage ictl={icontrol_headroom}

.control
op
let vref1 = v(vref1)
let vref2 = v(vref2)
let string_current = i(VSTRING)
let ron = v(x10bal.cap) / i(v.x10bal.vm1)

let tail_5 = i(v.x5on.vtail)
let tail_10 = i(v.x10on.vtail)
let tail_15 = i(v.x15on.vtail)
let tail_headroom = i(v.xhon.vtail)
let tail_balance_headroom = i(v.xhbal.vtail)
let source_5 = v(x5on.s)
let source_10 = v(x10on.s)
let source_15 = v(x15on.s)
let source_headroom = v(xhon.s)
let tail_vsd_headroom = v(vdd) - v(xhon.s)
let balance_5 = v(x5bal.s)
let balance_10 = v(x10bal.s)
let balance_15 = v(x15bal.s)
let gm0_5 = (i(v.x5up.vm1) - i(v.x5down.vm1)) / 2m
let gm0_10 = (i(v.x10up.vm1) - i(v.x10down.vm1)) / 2m
let gm0_15 = (i(v.x15up.vm1) - i(v.x15down.vm1)) / 2m

print vref1 vref2 string_current ron
print tail_5 tail_10 tail_15 tail_headroom tail_balance_headroom
print source_5 source_10 source_15 source_headroom tail_vsd_headroom
print balance_5 balance_10 balance_15
print gm0_5 gm0_10 gm0_15
.endc
.end
