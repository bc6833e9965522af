.control
* constants
let mid_level = 0.6
let max_step = 0.5n
let enable_at = 50n
let nominal_hz = 10e6
let settle_periods = 5
let measured_periods = 10
let fewest_periods = 3
let dead_pct = 999

* 1.2 V first, so that the other two runs are sized for its frequency
compose supplies values 1.2 1.14 1.26
let runs = length(supplies)
let supply_step = supplies[2] - supplies[1]

* sweep state
let run_hz = vector(runs) * 0
let run = 0
let supply = 0
let expected_hz = nominal_hz
let stretched = 0
let dead = 0
let run_time = 0
let tran_time = 0
let f_now = 0
let periods = 0

* figures, failing until measured
let f_1v20_mhz = 0
let f_1v14_mhz = 0
let f_1v26_mhz = 0
let pct_per_v = dead_pct
let abs_pct_per_v = dead_pct

while run < runs
  let supply = supplies[run]
  alterparam vdd = $&supply
  alterparam ictl = 40u
  alterparam enable = 1
  alterparam b0 = 1
  alterparam b1 = 0
  alterparam b2 = 0
  alterparam b3 = 1
  alterparam b4 = 1
  alterparam b5 = 0
  reset

  * reset brings back the deck's options; these are the clock bench's search runs
  option method=gear
  option trtol=1
  option reltol=2e-4
  option abstol=1e-10
  option vntol=1e-5
  save clk en

  * about 5 periods to settle, then 10 to measure
  let run_time = enable_at + (settle_periods + measured_periods + 0.5) / expected_hz
  tran 0.1n $&run_time 0 $&max_step
  let tran_time = tran_time + run_time

  * rising CLK edges after EN, counted first so that no measure below can fail
  meas tran enable_time when v(en)=$&mid_level rise=1
  let samples = length(time)
  let clk_high = v(clk) gt mid_level
  let after_enable = time gt enable_time
  let rising = (clk_high[1, samples - 1] gt clk_high[0, samples - 2]) * after_enable[1, samples - 1]
  let rises = floor(mean(rising) * length(rising) + 0.5)

  * frequency over the last 10 periods, fewer for a clock slower than expected,
  * and never from the first two edges
  let f_now = 0
  let periods = rises - 3
  if periods > measured_periods
    let periods = measured_periods
  end
  if periods >= fewest_periods
    let first_rise = rises - periods
    let edge_first = -1
    meas tran edge_first when v(clk)=$&mid_level rise=$&first_rise td=enable_time
    let edge_last = -1
    meas tran edge_last when v(clk)=$&mid_level rise=$&rises td=enable_time
    let spacing = (edge_last - edge_first) / periods

    * A ring that stopped more than a period and a half before the end of
    * the run counts as dead, even with enough edges before it stopped.
    if edge_first > 0 and edge_last > run_time - 1.5 * spacing
      let f_now = 1 / spacing
    end
  end
  destroy all

  * a dead ring ends the sweep
  if f_now = 0
    let dead = 1
    break
  end

  * a clock slower than expected runs once more, long enough for it
  if periods < measured_periods and stretched = 0
    let stretched = 1
    let expected_hz = f_now
  else
    let stretched = 0
    let run_hz[run] = f_now
    if run = 0
      let expected_hz = f_now
    end
    let run = run + 1
  end
end

* figures
let f_1v20_mhz = run_hz[0] / 1e6
let f_1v14_mhz = run_hz[1] / 1e6
let f_1v26_mhz = run_hz[2] / 1e6
if dead = 0
  let pct_per_v = (run_hz[2] - run_hz[1]) / run_hz[0] / supply_step * 100
  let abs_pct_per_v = abs(pct_per_v)
end
let tran_us = tran_time * 1e6
print f_1v14_mhz
print f_1v20_mhz
print f_1v26_mhz
print pct_per_v
print abs_pct_per_v
print tran_us
shell tclsh $ROOT/bench/cpu_time.tcl
.endc
