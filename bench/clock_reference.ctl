.control
* The clock bench as it stood on commit 45f360c, with searches of 1.2 us and
* a trimmed run of 4.4 us, kept to hold the one-transient bench against it.
* It reads the pin current in its trimmed and 15 MHz runs and scales the
* 15 MHz frequency by the pin currents as the tracking bench does.
* constants
let trim_a = 95
let target_hz = 10e6
let first_code = 25
let last_code = 63
let walk_limit = 8
let mid_level = 0.6
let search_time = 1.2u
let trimmed_time = 4.4u
let off_time = 0.2u
let max_step = 0.5n
let search_periods = 10
let ictl_base = icontrol_sized
let fast_ratio = 1.5
let fast_time = 1u
let fast_hz = 15e6
let settle_band = 0.01
let settled_band = 0.005

* stages
let stage_done = 0
let stage_search = 1
let stage_trimmed = 2
let stage_off = 3
let stage_drift = 4
let stage_watch = 5
let stage_fast = 6

* watchdog presets in a running clock at both ends of the trim range
compose watch_codes values 63 0
compose watch_times values 0.8u 0.5u
let watch = 0
let fast_done = 0

* temperature of the corner: .temp sets the variable temp, and a deck
* without one runs at 27 C
let corner_temp = 27
if $?temp
  let corner_temp = $temp
end
let at_room = abs(corner_temp - 27) lt 0.01

* search state: codes 0 to 63 at the corner's temperature, 64 to 127 at 27 C
let f_found = vector(128) * 0
let tried = vector(128) * 0
let stage = stage_search
let room = 0
let trial = first_code
let low = 0
let high = -1
let walked = 0
let best = first_code
let f_trim = 0
let f_scale = 1
let calibrated = 0
let run_time = 0
let tran_time = 0

* figures, failing until measured
let code = first_code
let drift_code = first_code
let error_pct = -100
let drift_pct = -100
let startup_us = 999
let rise_ns = 999
let fall_ns = 999
let duty_pct = 0
let idd_ua = 0
let idd_off_ua = 0
let presets = 0
let error_15mhz_pct = -100
let error_15mhz_unscaled_pct = -100
let icontrol_ua = 0
let pin_ratio = 0

while stage ne stage_done
  * trim code and enable
  let bit0 = trial % 2
  let bit1 = floor(trial / 2) % 2
  let bit2 = floor(trial / 4) % 2
  let bit3 = floor(trial / 8) % 2
  let bit4 = floor(trial / 16) % 2
  let bit5 = floor(trial / 32) % 2
  let enable_level = stage ne stage_off
  let ictl_now = ictl_base
  if stage = stage_fast
    let ictl_now = fast_ratio * ictl_base
  end
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam b4 = $&bit4
  alterparam b5 = $&bit5
  alterparam enable = $&enable_level
  alterparam ictl = $&ictl_now
  reset

  * reset brings back the deck's temperature and options, and forgets the saves.
  * With ngspice's default trtol of 7 and 0.5 ns steps the clock's periods
  * scatter by 0.5%, its output latch can flip within one long step, and its
  * 0.5 ns edges into 1 pF read 40% long. trtol=1 removes the first two for
  * about 70% more time, and the trimmed run, whose edges are measured, takes
  * trtol=0.5, which reads them within 1%. Gear integration, because the
  * trapezoidal rule rings on the stiff inner node of every cap_cmim.
  option method=gear
  option trtol=1

  * At ngspice's default reltol of 1e-3 about one mismatch sample in ten
  * stopped on a time step too small at a logic edge, whatever node ngspice
  * named and at any abstol or number of iterations: a point accepted at that
  * tolerance left Newton nowhere to go. reltol=2e-4 lets those runs through.
  * abstol 100 pA and vntol 10 uV stay far below the microamps and millivolts
  * that the figures rest on.
  option reltol=2e-4
  option abstol=1e-10
  option vntol=1e-5
  if stage = stage_trimmed
    option trtol=0.5
  end
  if room
    option temp=27
  end
  save clk en vdd vvdd#branch vpin#branch v(xxdut.xxcore.wd)

  * run, the trimmed one stretched for a slow clock so that it still holds 41 edges
  let run_time = search_time
  if stage = stage_trimmed
    let run_time = trimmed_time
    if f_trim > 0
      if 0.5u + 41 / f_trim > trimmed_time
        let run_time = 0.5u + 41 / f_trim
      end
    end
  end
  if stage = stage_off
    let run_time = off_time
  end
  if stage = stage_watch
    let run_time = watch_times[watch]
  end
  if stage = stage_fast
    let run_time = fast_time
  end
  tran 0.1n $&run_time 0 $&max_step
  let tran_time = tran_time + run_time
  let ran = stage
  let supply = -i(vvdd)

  * rising CLK edges after EN, counted first so that no measure below can fail
  if ran ne stage_off
    meas tran enable_time when v(en)=$&mid_level rise=1
    let points = length(time)
    let clk_high = v(clk) gt mid_level
    let after_enable = time gt enable_time
    let rising = (clk_high[1, points - 1] gt clk_high[0, points - 2]) * after_enable[1, points - 1]
    let rises = floor(mean(rising) * length(rising) + 0.5)

    * every rise of the watchdog after EN is a preset in normal running
    let wd_high = v(xxdut.xxcore.wd) gt mid_level
    let wd_rising = (wd_high[1, points - 1] gt wd_high[0, points - 2]) * after_enable[1, points - 1]
    let presets = presets + floor(mean(wd_rising) * length(wd_rising) + 0.5)
  end

  * frequency over the last 10 periods of a short run, fewer for a slow clock,
  * and never from the first two edges
  if ran = stage_search or ran = stage_drift or ran = stage_fast
    let f_now = 0
    let periods = rises - 3
    if periods > search_periods
      let periods = search_periods
    end
    if periods >= 3
      let first_rise = rises - periods
      let edge_first = -1
      meas tran edge_first when v(clk)=$&mid_level rise=$&first_rise td=enable_time
      let edge_last = -1
      meas tran edge_last when v(clk)=$&mid_level rise=$&rises td=enable_time
      let spacing = (edge_last - edge_first) / periods

      * a ring that stopped before the end of the run counts as dead
      if edge_first > 0 and edge_last > run_time - 2 * spacing
        let f_now = 1 / spacing
        if ran = stage_fast
          let pin = i(vpin)
          meas tran pin_fast avg pin from=edge_first to=edge_last
        end
      end
    end
  end

  * search step
  if ran = stage_search
    let f_found[trial + 64 * room] = f_now / f_scale
    let tried[trial + 64 * room] = 1

    * window around the estimate from the first run
    if high < low
      let low = trial
      let high = trial
      if f_now > 0
        let estimate = floor((trim_a + trial) * f_now / target_hz - trim_a + 0.5)
        if estimate < 0
          let estimate = 0
        end
        if estimate > last_code
          let estimate = last_code
        end
        let low = estimate - 1
        let high = estimate + 1
        if low < 0
          let low = 0
        end
        if high > last_code
          let high = last_code
        end
      end
    end

    * next untried code in the window
    let next = -1
    let probe = low
    while probe <= high
      if tried[probe + 64 * room] = 0
        let next = probe
        break
      end
      let probe = probe + 1
    end

    * closest to 10 MHz, and a walk while 10 MHz is not bracketed
    if next < 0
      let best = low
      let probe = low
      while probe <= high
        if abs(f_found[probe + 64 * room] - target_hz) < abs(f_found[best + 64 * room] - target_hz)
          let best = probe
        end
        let probe = probe + 1
      end
      let f_best = f_found[best + 64 * room]
      if walked < walk_limit and f_best > 0
        if best = high and f_best > target_hz and high < last_code
          let high = high + 1
          let next = high
          let walked = walked + 1
        end
        if best = low and f_best < target_hz and low > 0
          let low = low - 1
          let next = low
          let walked = walked + 1
        end
      end
    end

    * the code kept: the trim at the corner, or the code of the 27 C trim
    if next >= 0
      let trial = next
    else
      if room
        let drift_code = best
        let room = 0
        let trial = best
        let stage = stage_done
        if f_best > 0 and drift_code = code
          let drift_pct = error_pct
        end
        if f_best > 0 and drift_code ne code and tried[drift_code]
          let drift_pct = (f_found[drift_code] / target_hz - 1) * 100
        end
        if f_best > 0 and drift_code ne code and not tried[drift_code]
          let stage = stage_drift
        end
      else
        let code = best
        let f_trim = f_best
        let trial = best
        let stage = stage_trimmed
      end
    end
  end

  * the trimmed clock over its first 40 periods
  if ran = stage_trimmed
    let idd_from = run_time - 2u
    let idd_to = run_time
    let edges_found = 0
    if rises >= 41
      let edges = vector(41)
      let edge = 1
      while edge <= 41
        let edge_up = -1
        meas tran edge_up when v(clk)=$&mid_level rise=$&edge td=enable_time
        let edges[edge - 1] = edge_up
        let edge = edge + 1
      end
      let edges_found = vecmin(edges) gt 0
    end
    if edges_found
      let period = edges[1, 40] - edges[0, 39]
      let error_pct = (20 / (edges[40] - edges[20]) / target_hz - 1) * 100

      * startup ends at the edge that closes the last period off the 40th by more than 1%
      let outside = abs(period / period[39] - 1) gt settle_band
      let last_outside = vecmax(outside * (vector(40) + 1))
      let startup_us = (edges[last_outside] - enable_time) * 1e6

      let idd_from = edges[20]
      let idd_to = edges[40]

      * duty over periods 31 to 40
      let falls = vector(10)
      let period_index = 0
      while period_index < 10
        let after_rise = edges[30 + period_index]
        let edge_down = -1
        meas tran edge_down when v(clk)=$&mid_level fall=1 td=after_rise
        let falls[period_index] = edge_down
        let period_index = period_index + 1
      end
      if vecmin(falls) > 0
        let duty_pct = 100 * mean(falls - edges[30, 39]) / mean(period[30, 39])
      end

      * 10-90% edges around edges 37 to 40, where CLK swings rail to rail
      let supply_level = mean(v(vdd))
      let low_level = 0.1 * supply_level
      let high_level = 0.9 * supply_level
      let late = time ge edges[35]
      let late_min = vecmin(v(clk) + 10 * (1 - late))
      let late_max = vecmax(v(clk) - 10 * (1 - late))
      if vecmin(falls) > 0 and late_min < low_level and late_max > high_level
        let rise_sum = 0
        let fall_sum = 0
        let missed = 0
        let edge = 36
        while edge <= 39
          let after_fall = falls[edge - 31]
          let rise_edge = -1
          meas tran rise_edge trig v(clk) val=$&low_level rise=1 td=after_fall targ v(clk) val=$&high_level rise=1 td=after_fall
          let rise_sum = rise_sum + rise_edge
          let missed = missed + (rise_edge le 0)
          let after_rise = edges[edge]
          let fall_edge = -1
          meas tran fall_edge trig v(clk) val=$&high_level fall=1 td=after_rise targ v(clk) val=$&low_level fall=1 td=after_rise
          let fall_sum = fall_sum + fall_edge
          let missed = missed + (fall_edge le 0)
          let edge = edge + 1
        end
        if missed = 0
          let rise_ns = rise_sum / 4 * 1e9
          let fall_ns = fall_sum / 4 * 1e9
        end
      end
    end
    meas tran idd_mean avg supply from=idd_from to=idd_to
    let idd_ua = idd_mean * 1e6
    let pin = i(vpin)
    meas tran pin_mean avg pin from=idd_from to=idd_to
    let icontrol_ua = pin_mean * 1e6
    let stage = stage_off

    * A clock still settling at the end of the short searches reads fast or
    * slow there. Once, when the settled frequency of this run differs from the
    * search's reading of the same code, every search figure is scaled by that
    * ratio and the search goes on from the code that the settled frequency gives.
    if edges_found and calibrated = 0
      let f_settled = 20 / (edges[40] - edges[20])
      let reading = f_found[code] / f_settled
      if abs(reading - 1) > settled_band
        let calibrated = 1
        let f_scale = reading
        let f_found = f_found / reading
        let estimate = floor((trim_a + code) * f_settled / target_hz - trim_a + 0.5)
        if estimate < 0
          let estimate = 0
        end
        if estimate > last_code
          let estimate = last_code
        end
        let low = estimate - 1
        let high = estimate + 1
        if low < 0
          let low = 0
        end
        if high > last_code
          let high = last_code
        end
        let tried[estimate] = 0
        let trial = estimate
        let walked = 0
        let stage = stage_search
      end
    end
  end

  * supply current with EN held low
  if ran = stage_off
    let off_from = run_time - 100n
    meas tran idd_off_mean avg supply from=off_from to=run_time
    let idd_off_ua = idd_off_mean * 1e6

    * at 27 C the trim is its own drift figure; elsewhere the search runs again at 27 C
    let stage = stage_done
    if at_room
      let drift_code = code
      let drift_pct = error_pct
    else
      let room = 1
      let f_scale = 1
      let trial = first_code
      let low = 0
      let high = -1
      let walked = 0
      let stage = stage_search
    end
  end

  * the code of the 27 C trim at the corner's temperature
  if ran = stage_drift
    let drift_pct = (f_now / target_hz - 1) * 100
    let stage = stage_done
  end

  * after the trim, one run at each end of the trim range
  if ran = stage_watch
    let watch = watch + 1
    let stage = stage_done
  end
  if stage = stage_done and watch < length(watch_codes)
    let stage = stage_watch
    let trial = watch_codes[watch]
  end

  * and one at 1.5 times Icontrol with the code of the trim
  if ran = stage_fast
    let fast_done = 1
    let stage = stage_done
    if f_now > 0
      let error_15mhz_unscaled_pct = (f_now / fast_hz - 1) * 100
      let pin_ratio = pin_fast * 1e6 / icontrol_ua
      let error_15mhz_pct = (f_now * fast_ratio / pin_ratio / fast_hz - 1) * 100
    end
  end
  if stage = stage_done and watch >= length(watch_codes) and fast_done = 0
    let stage = stage_fast
    let trial = code
  end

  destroy all
end

* figures
let tran_us = tran_time * 1e6
let temp_c = corner_temp
print code
print error_pct
print startup_us
print rise_ns
print fall_ns
print duty_pct
print idd_ua
print idd_off_ua
print presets
print error_15mhz_pct
print error_15mhz_unscaled_pct
print pin_ratio
print icontrol_ua
print drift_code
print drift_pct
print temp_c
print tran_us
.endc
