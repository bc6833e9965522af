.control
* constants
let mid_level = 0.6
let max_step = 0.5n
let run_limit = 10u
let first_period = 100n
let start_limit = 2.5u
let measured_edge = 5
let stop_lead = 0.1
let stop_slack = 1n
let slow_margin = 1.3
let stop_limit = 400
let dead_pct = 999

* Each supply runs from its own operating point, since VREF1 settles with
* about 150 ns after a step of VDD. Every run is measured over the same
* period after EN, its fifth, so that the start-up settling, alike at the
* three supplies, drops out of the difference.
compose supplies values 1.2 1.14 1.26
let runs = length(supplies)
let supply_step = supplies[2] - supplies[1]

* sweep state
let run_hz = vector(runs) * 0
let run_pin = vector(runs) * 0
let run = 0
let dead = 0
let tran_time = 0

* figures, failing until measured
let f_1v20_mhz = 0
let f_1v14_mhz = 0
let f_1v26_mhz = 0
let ictl_1v20_ua = 0
let ictl_1v14_ua = 0
let ictl_1v26_ua = 0
let pct_per_v = dead_pct
let abs_pct_per_v = dead_pct

while run lt runs
  let supply = supplies[run]
  alterparam vdd = $&supply
  alterparam ictl = $&icontrol_sized
  alterparam enable = 1
  alterparam b0 = 1
  alterparam b1 = 0
  alterparam b2 = 0
  alterparam b3 = 1
  alterparam b4 = 1
  alterparam b5 = 0
  reset

  * reset brings back the deck's options; these are the clock bench's
  option method=gear
  option trtol=2
  option reltol=2e-4
  option abstol=1e-10
  option vntol=1e-5
  save clk en vpin#branch

  * stop a tenth of a period after each edge until the measured one
  let edges = vector(20) * 0
  let edge_count = 0
  let slot_point = 0
  let enable_time = -1
  let until = first_period
  let stops = 0
  let measured = 0
  stop when time > $&until
  tran 0.1n $&run_limit 0 $&max_step
  let running = 1
  while running
    let stops = stops + 1
    if stops gt stop_limit
      break
    end
    let samples = length(time)
    let now = time[samples - 1]
    if now lt until - stop_slack
      break
    end

    * paste edges.ctl
    let period_now = first_period
    let last_edge = enable_time
    if edge_count gt 0
      let last_edge = edges[edge_count - 1]
    end
    if edge_count gt 1
      let period_now = last_edge - edges[edge_count - 2]
    end

    * the measured period is the measured_edge-th after the first edge
    if edge_count ge measured_edge + 1
      let window_from = edges[measured_edge - 1]
      let window_to = edges[measured_edge]
      let run_hz[run] = 1 / (window_to - window_from)
      let pin = i(vpin)
      meas tran pin_window avg pin from=$&window_from to=$&window_to
      let run_pin[run] = pin_window
      let measured = 1
      let running = 0
      break
    end

    * a ring with no edge by the start limit, or none for 3.9 periods, is dead
    if edge_count = 0 and enable_time gt 0 and now ge enable_time + start_limit
      break
    end
    if edge_count gt 0 and now ge last_edge + 3 * slow_margin * period_now
      break
    end
    let reference = now
    if edge_count gt 0
      let reference = last_edge
    end
    let until = reference + (1 + stop_lead) * period_now
    if until lt now + stop_lead * period_now
      let until = now + stop_lead * period_now
    end
    delete all
    stop when time > $&until
    resume
  end
  delete all
  let tran_time = tran_time + now
  destroy all

  * a dead ring ends the sweep
  if measured = 0
    let dead = 1
    break
  end
  let run = run + 1
end

* figures, the sensitivity from f over the pin current, so that the
* mirror's error with the pin voltage does not enter it
let f_1v20_mhz = run_hz[0] / 1e6
let f_1v14_mhz = run_hz[1] / 1e6
let f_1v26_mhz = run_hz[2] / 1e6
let ictl_1v20_ua = run_pin[0] * 1e6
let ictl_1v14_ua = run_pin[1] * 1e6
let ictl_1v26_ua = run_pin[2] * 1e6
if dead = 0
  let ratio = run_hz / run_pin
  let pct_per_v = (ratio[2] - ratio[1]) / ratio[0] / supply_step * 100
  let abs_pct_per_v = abs(pct_per_v)
end
let tran_us = tran_time * 1e6
print f_1v14_mhz
print f_1v20_mhz
print f_1v26_mhz
print ictl_1v14_ua
print ictl_1v20_ua
print ictl_1v26_ua
print pct_per_v
print abs_pct_per_v
print tran_us
shell tclsh $ROOT/bench/cpu_time.tcl
.endc
