ninramp primitives: edges and delays of the tapered inverter chains

* One input pulse with 100 ps edges drives all three chains. The output driver
* works into 1 pF, the switch driver into the gate of the discharge switch
* (W 1.5 um, L 0.23 um, drain and source at ground), the small chain into 5 fF.

VDD vdd 0 {vdd}
VIN a 0 PULSE(0 {vdd} 1n 100p 100p 6n 12n)

Xoutput a y_output vdd 0 nr_taper_output
Cload_output y_output 0 1p

Xswitch a y_switch vdd 0 nr_taper_switch
XMswitch 0 y_switch 0 0 sg13_lv_nmos w=1.5u l=0.23u ng=1

Xsmall a y_small vdd 0 nr_taper_s
Cload_small y_small 0 5f

.control
tran 2p 13n

let supply = v(vdd)[0]
let low = 0.1 * supply
let middle = 0.5 * supply
let high = 0.9 * supply

* output driver and small chain follow the input, the switch driver inverts it
meas tran output_rise_s trig v(y_output) val=$&low rise=1 targ v(y_output) val=$&high rise=1
meas tran output_fall_s trig v(y_output) val=$&high fall=1 targ v(y_output) val=$&low fall=1
meas tran output_delay_rise_s trig v(a) val=$&middle rise=1 targ v(y_output) val=$&middle rise=1
meas tran output_delay_fall_s trig v(a) val=$&middle fall=1 targ v(y_output) val=$&middle fall=1

meas tran switch_rise_s trig v(y_switch) val=$&low rise=1 targ v(y_switch) val=$&high rise=1
meas tran switch_fall_s trig v(y_switch) val=$&high fall=1 targ v(y_switch) val=$&low fall=1
meas tran switch_delay_rise_s trig v(a) val=$&middle fall=1 targ v(y_switch) val=$&middle rise=1
meas tran switch_delay_fall_s trig v(a) val=$&middle rise=1 targ v(y_switch) val=$&middle fall=1

meas tran small_rise_s trig v(y_small) val=$&low rise=1 targ v(y_small) val=$&high rise=1
meas tran small_fall_s trig v(y_small) val=$&high fall=1 targ v(y_small) val=$&low fall=1
meas tran small_delay_rise_s trig v(a) val=$&middle rise=1 targ v(y_small) val=$&middle rise=1
meas tran small_delay_fall_s trig v(a) val=$&middle fall=1 targ v(y_small) val=$&middle fall=1

let output_rise_ns = 1e9 * output_rise_s
let output_fall_ns = 1e9 * output_fall_s
let output_delay_rise_ns = 1e9 * output_delay_rise_s
let output_delay_fall_ns = 1e9 * output_delay_fall_s
let switch_rise_ps = 1e12 * switch_rise_s
let switch_fall_ps = 1e12 * switch_fall_s
let switch_delay_rise_ps = 1e12 * switch_delay_rise_s
let switch_delay_fall_ps = 1e12 * switch_delay_fall_s
let small_rise_ps = 1e12 * small_rise_s
let small_fall_ps = 1e12 * small_fall_s
let small_delay_rise_ps = 1e12 * small_delay_rise_s
let small_delay_fall_ps = 1e12 * small_delay_fall_s

print output_rise_ns output_fall_ns output_delay_rise_ns output_delay_fall_ns
print switch_rise_ps switch_fall_ps switch_delay_rise_ps switch_delay_fall_ps
print small_rise_ps small_fall_ps small_delay_rise_ps small_delay_fall_ps
.endc
.end
