.control
* f follows 1 / (trim_a + code), which predicts each code's period
let trim_a = 95

* constants
let mid_level = 0.6
let max_step = 0.5n
let run_limit = 200u
let first_period = 100n
let first_period_code = 25
let start_limit = 2.5u
let settle_band = 0.0005
let measured_periods = 2
let slide_limit = 3
let stop_lead = 0.1
let stop_slack = 1n
let slow_margin = 1.3
let stop_limit = 4000
let failed_step = 999
let failed_range = -100

* Codes in the order they run. The short set holds both sides of every
* carry of the binary array and the range's ends; the first code starts
* the clock and absorbs its start-up, and the steps that matter most come
* last, when VREF1 has settled.
compose codes values 63 25 31 32 15 16 7 8 4 3 2 1 0

let code_count = length(codes)
let f_code = vector(code_count) * 0

* first code through the deck's trim parameters, so that the operating point has it
let code = codes[0]
let bit0 = code % 2
let bit1 = floor(code / 2) % 2
let bit2 = floor(code / 4) % 2
let bit3 = floor(code / 8) % 2
let bit4 = floor(code / 16) % 2
let bit5 = floor(code / 32) % 2
alterparam b0 = $&bit0
alterparam b1 = $&bit1
alterparam b2 = $&bit2
alterparam b3 = $&bit3
alterparam b4 = $&bit4
alterparam b5 = $&bit5
reset

* Gear and the tolerances of the clock bench, set again after the reset
option method=gear
option reltol=2e-4
option trtol=2
option abstol=1e-10
option vntol=1e-5
save clk vdd en v(xxdut.xxcore.wd)

* One transient for the whole list. Each code drops the period in which
* its switch falls and one settling period, then takes the first
* measured_periods periods whose last agrees with the period before it
* within settle_band; at most slide_limit periods more, or until start_limit
* after EN for the first code, before it counts as failed. A code without an edge for 3.9 predicted periods
* has stopped, and the next code is switched in all the same.
let edges = vector(2000) * 0
let edge_count = 0
let slot_point = 0
let enable_time = -1
let index = 0
let switch_count = 0
let switch_time = 0
let period_ref = first_period
let code_ref = first_period_code
let period_guess = first_period * (trim_a + code) / (trim_a + code_ref)
let end_time = 0
let until = first_period
let stops = 0
stop when time > $&until
tran 0.1n $&run_limit 0 $&max_step

let running = 1
while running
  * a transient that failed leaves no vectors, and a count of stops ends
  * the loop that would follow
  let stops = stops + 1
  if stops gt stop_limit
    break
  end
  let points = length(time)
  let now = time[points - 1]
  let end_time = now

  * A transient that ended short of its stop has failed, and so has every
  * code not yet measured. $& writes six significant digits, so a stop can
  * come a little before the time asked for.
  if now lt until - stop_slack
    break
  end

  * paste edges.ctl
  if enable_found
    let switch_time = enable_time
  end

  * the code's measured periods, from the second period after its switch:
  * the first measured_periods whose last agrees with the one before it
  let next_code = 0
  if enable_time gt 0
    let after_switch = edge_count - switch_count
    let last_start = 2 + slide_limit
    if index = 0
      let last_start = after_switch
    end
    let measured = -1
    let start = 2
    while start + measured_periods le after_switch and start le last_start and measured lt 0
      let first_edge = edges[switch_count + start + measured_periods - 3]
      let middle_edge = edges[switch_count + start + measured_periods - 2]
      let last_edge_now = edges[switch_count + start + measured_periods - 1]
      if abs((last_edge_now - middle_edge) / (middle_edge - first_edge) - 1) lt settle_band
        let measured = start
      end
      let start = start + 1
    end
    if measured ge 0
      let window = edges[switch_count + measured + measured_periods - 1] - edges[switch_count + measured - 1]
      let f_code[index] = measured_periods / window
      let period_ref = window / measured_periods
      let code_ref = codes[index]
      let next_code = 1
    end

    * a code that settles too slowly, or whose ring has stopped, has failed
    if measured lt 0
      if index gt 0 and after_switch ge last_start + measured_periods
        let next_code = 1
      end
      if index = 0 and now ge enable_time + start_limit
        let next_code = 1
      end
      let last_seen = switch_time
      if edge_count gt switch_count
        let last_seen = edges[edge_count - 1]
      end
      if (index gt 0 or edge_count gt 0) and now ge last_seen + 3 * slow_margin * period_guess
        let next_code = 1
      end
    end
  end

  * next code, its period predicted from the last measured one, switched in
  * a tenth of a period after an edge
  if next_code
    let index = index + 1
    if index ge code_count
      let running = 0
      break
    end
    let code = codes[index]
    let supply = v(vdd)
    let supply_level = supply[points - 1]
    let level0 = (code % 2) * supply_level
    let level1 = (floor(code / 2) % 2) * supply_level
    let level2 = (floor(code / 4) % 2) * supply_level
    let level3 = (floor(code / 8) % 2) * supply_level
    let level4 = (floor(code / 16) % 2) * supply_level
    let level5 = (floor(code / 32) % 2) * supply_level
    alter vt0 dc = $&level0
    alter vt1 dc = $&level1
    alter vt2 dc = $&level2
    alter vt3 dc = $&level3
    alter vt4 dc = $&level4
    alter vt5 dc = $&level5
    let switch_count = edge_count
    let switch_time = now
    let period_guess = period_ref * (trim_a + code) / (trim_a + code_ref)
  end

  * next stop: a tenth of a period after the next edge
  let period_now = period_guess
  if edge_count - switch_count ge 2
    let period_now = edges[edge_count - 1] - edges[edge_count - 2]
  end
  let reference = now
  if edge_count gt switch_count
    let reference = edges[edge_count - 1]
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

* frequency of each code in MHz
let index = 0
while index lt code_count
  let code = codes[index]
  set label = "$&code"
  let f_{$label}_mhz = f_code[index] / 1e6
  let index = index + 1
end

* Steps between codes of the list that differ by one. f should fall at every
* step as the code rises: reversals counts the steps that rise, or the ones
* that fall where most rise. A flat step counts as rising.
let steps = 0
let broken = 0
let falls = 0
let rises = 0
let step_max_pct = failed_step
let reversals = failed_step
let largest = 0
let index = 0
while index lt code_count - 1
  if abs(codes[index + 1] - codes[index]) = 1
    let f_low = f_code[index]
    let f_high = f_code[index + 1]
    if codes[index + 1] lt codes[index]
      let f_low = f_code[index + 1]
      let f_high = f_code[index]
    end
    let steps = steps + 1
    if f_low le 0 or f_high le 0
      let broken = 1
    else
      let lower = f_low
      if f_high lt lower
        let lower = f_high
      end
      let step = abs(f_low - f_high) / lower * 100
      if step gt largest
        let largest = step
      end
      if f_high lt f_low
        let falls = falls + 1
      else
        let rises = rises + 1
      end
    end
  end
  let index = index + 1
end
if steps gt 0 and broken = 0
  let step_max_pct = largest
  let reversals = rises
  if falls lt rises
    let reversals = falls
  end
end

* range about the default code, where the list holds 0, 25 and 63
let where_0 = -1
let where_25 = -1
let where_63 = -1
let index = 0
while index lt code_count
  if codes[index] = 0
    let where_0 = index
  end
  if codes[index] = 25
    let where_25 = index
  end
  if codes[index] = 63
    let where_63 = index
  end
  let index = index + 1
end
let range_up_pct = failed_range
let range_down_pct = failed_range
if where_25 ge 0
  let f_default = f_code[where_25]
  if where_0 ge 0
    if f_default gt 0 and f_code[where_0] gt 0
      let range_up_pct = (f_code[where_0] / f_default - 1) * 100
    end
  end
  if where_63 ge 0
    if f_default gt 0 and f_code[where_63] gt 0
      let range_down_pct = (1 - f_code[where_63] / f_default) * 100
    end
  end
end

* every rise of the watchdog after EN is a preset, which a running clock
* must never see at any code
let points = length(time)
let en_high = v(en) ge mid_level
let after_enable = en_high[1, points - 1]
let wd_high = v(xxdut.xxcore.wd) gt mid_level
let wd_rising = (wd_high[1, points - 1] gt wd_high[0, points - 2]) * after_enable
let presets = floor(mean(wd_rising) * length(wd_rising) + 0.5)

* figures
let tran_us = end_time * 1e6
if where_0 ge 0 and where_25 ge 0
  print range_up_pct
end
if where_25 ge 0 and where_63 ge 0
  print range_down_pct
end
print step_max_pct
print reversals
print presets
let index = 0
while index lt code_count
  let code = codes[index]
  set label = "$&code"
  print f_{$label}_mhz
  let index = index + 1
end
print tran_us
shell tclsh $ROOT/bench/cpu_time.tcl
.endc
