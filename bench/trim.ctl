.control
* constants
let trim_a = 95
let mid_level = 0.6
let max_step = 0.5n
let start_time = 2u
let run_limit = 200u
let first_period = 100n
let first_period_code = 25
let settle_periods = 2
let measured_periods = 3
let stop_lead = 0.1
let slow_margin = 1.15
let stop_slack = 1n
let failed_step = 999
let failed_range = -100

* codes in the order they run
compose codes values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63

let code_count = length(codes)
let edges_needed = settle_periods + measured_periods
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
option trtol=1
option abstol=1e-10
option vntol=1e-5
save clk vdd en v(xxdut.xxcore.wd)

* One transient for the whole list. The clock starts at the first code and
* runs until start_time; after that each code holds until the fifth rising
* edge after its switch, and the next code is altered in at that stop. A code
* settles over the period its switch falls in and the one after, and is
* measured over the next three. run_limit is only a ceiling.
let index = -1
let slot_start = 0
let slot_point = 0
let last_edge = -1
let period_ref = first_period
let code_ref = first_period_code
let period_guess = first_period
let deadline = run_limit
let at_deadline = 0
let end_time = 0
let until = start_time
stop when time > $&until
tran 0.1n $&run_limit 0 $&max_step

let running = 1
while running
  let points = length(time)
  let now = time[points - 1]
  let end_time = now

  * A transient that ended short of its stop has failed, and so has every
  * code not yet measured. $& writes six significant digits, so a stop can
  * come a little before the time asked for.
  if now < until - stop_slack
    let running = 0
    break
  end

  * rising CLK edges since the slot began, interpolated between points
  let level = v(clk)
  let level_before = level[slot_point, points - 2]
  let level_after = level[slot_point + 1, points - 1]
  let time_before = time[slot_point, points - 2]
  let time_after = time[slot_point + 1, points - 1]
  let rising = (level_before lt mid_level) * (level_after ge mid_level)
  let crossing = time_before + (mid_level - level_before) * (time_after - time_before) / (rising * (level_after - level_before) + 1 - rising)
  let fresh = rising * (crossing gt slot_start)
  let seen = floor(mean(fresh) * length(fresh) + 0.5)
  if vecmax(rising) > 0
    let last_edge = vecmax(rising * crossing)
  end

  * the fresh edges in order, every other point pushed 1 s later
  let edge_times = vector(edges_needed) * 0
  let later = crossing + 1 - fresh
  let edge = 0
  while edge < edges_needed and edge < seen
    let edge_times[edge] = vecmin(later)
    let later = later + (later le edge_times[edge])
    let edge = edge + 1
  end

  * end of the lead-in: its last three periods stand for the first prediction
  let next_code = 0
  if index < 0
    if seen >= 4
      let earlier = rising * crossing
      let lead_last = vecmax(earlier)
      let skipped = 0
      while skipped < 3
        let earlier = earlier * (earlier lt vecmax(earlier))
        let skipped = skipped + 1
      end
      let period_ref = (lead_last - vecmax(earlier)) / 3
      let code_ref = codes[0]
    end
    let next_code = 1
  end

  * a code done or out of time
  if index >= 0
    if seen >= edges_needed
      let window = edge_times[edges_needed - 1] - edge_times[settle_periods - 1]
      let f_code[index] = measured_periods / window
      let period_ref = window / measured_periods
      let code_ref = codes[index]
      let next_code = 1
    end
    if seen < edges_needed and at_deadline
      let next_code = 1
    end
  end

  * next code, predicted from the last measured one as f proportional to 1 / (trim_a + code)
  if next_code
    let index = index + 1
    if index >= code_count
      let running = 0
      break
    end
    let code = codes[index]
    if index > 0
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
    end
    let slot_start = now
    let slot_point = points - 1
    let seen = 0
    let period_guess = period_ref * (trim_a + code) / (trim_a + code_ref)
    let deadline = slot_start + (edges_needed + 1) * slow_margin * period_guess
  end

  * Next stop: a tenth of a period after the edge that completes the code,
  * or a period on when that edge is late. A code that has not had its five
  * edges by its deadline, six periods of a clock 15% slower than predicted,
  * counts as a ring that stopped.
  let period_now = period_guess
  if seen >= 2
    let period_now = (edge_times[seen - 1] - edge_times[0]) / (seen - 1)
    if seen > edges_needed
      let period_now = (edge_times[edges_needed - 1] - edge_times[0]) / (edges_needed - 1)
    end
  end
  let reference = last_edge
  if reference < slot_start - period_now
    let reference = slot_start - period_now
  end
  let until = reference + (edges_needed - seen + stop_lead) * period_now
  if until < now + stop_lead * period_now
    let until = now + period_now
  end
  let at_deadline = 0
  if until >= deadline
    let until = deadline
    let at_deadline = 1
  end
  delete all
  stop when time > $&until
  resume
end
delete all

* frequency of each code in MHz
let index = 0
while index < code_count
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
while index < code_count - 1
  if abs(codes[index + 1] - codes[index]) = 1
    let f_low = f_code[index]
    let f_high = f_code[index + 1]
    if codes[index + 1] < codes[index]
      let f_low = f_code[index + 1]
      let f_high = f_code[index]
    end
    let steps = steps + 1
    if f_low <= 0 or f_high <= 0
      let broken = 1
    else
      let lower = f_low
      if f_high < lower
        let lower = f_high
      end
      let step = abs(f_low - f_high) / lower * 100
      if step > largest
        let largest = step
      end
      if f_high < f_low
        let falls = falls + 1
      else
        let rises = rises + 1
      end
    end
  end
  let index = index + 1
end
if steps > 0 and broken = 0
  let step_max_pct = largest
  let reversals = rises
  if falls < rises
    let reversals = falls
  end
end

* range about the default code, where the list holds 0, 25 and 63
let where_0 = -1
let where_25 = -1
let where_63 = -1
let index = 0
while index < code_count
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
if where_25 >= 0
  let f_default = f_code[where_25]
  if where_0 >= 0
    if f_default > 0 and f_code[where_0] > 0
      let range_up_pct = (f_code[where_0] / f_default - 1) * 100
    end
  end
  if where_63 >= 0
    if f_default > 0 and f_code[where_63] > 0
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
if where_0 >= 0 and where_25 >= 0
  print range_up_pct
end
if where_25 >= 0 and where_63 >= 0
  print range_down_pct
end
print step_max_pct
print reversals
print presets
let index = 0
while index < code_count
  let code = codes[index]
  set label = "$&code"
  print f_{$label}_mhz
  let index = index + 1
end
print tran_us
shell tclsh $ROOT/bench/cpu_time.tcl
.endc
