ninramp release gate: threshold, and where the keeper holds C4 with EN low

* corner.spice is written by the test; the cells are the exported schematics
* and the stage array's netlist from its layout generator
.include corner.spice
.include nr_level.spice
.include nr_stage.spice
.include nr_caparray_stage.spice

VDD vdd 0 {vdd}
VREF1 vref1 0 {vdd/3}
VREF2 vref2 0 {vdd/10}

* threshold: the gate alone, preset set, C4 swept
VSWEEP in 0 0
XSWEPT in vdd ysweep vdd 0 nr_level

* hold: stage 4 with its tail off and C3 discharged, the keeper on, and the
* release gate reading C4. C4 has its capacitance from one array, wired as in
* nr_core with the other ramps at 0 V and the trim at code 25.
XSTAGE vdd 0 vdd vref1 vref2 0 c4 0 cmp cmpb 0 vdd nr_stage
XARRAY 0 0 0 c4 vdd 0 0 vdd vdd 0 0 nr_caparray_stage
XKEEP c4 0 vdd vdd sg13_lv_pmos w=0.3u l=8u ng=1 m=1
XHELD c4 vdd yheld vdd 0 nr_level
.nodeset v(c4)=0.7

.control
op
let hold_v = v(c4)
let held_v = v(yheld)
let supply_ua = -i(vdd) * 1e6
print hold_v held_v supply_ua

* the vectors of the operating point go with its plot, so they print first
dc vsweep 0.2 0.9 0.001
meas dc threshold when v(ysweep)=0.6 fall=1
let threshold_v = threshold
print threshold_v
.endc
.end
