.control
* f follows 1 / (trim_a + code); the testbench writes the sizing's ratio here
let trim_a = 95

* constants
let target_hz = 10e6
let first_code = 25
let last_code = 63
let mid_level = 0.6
let low_fraction = 0.1
let high_fraction = 0.9
let max_step = 0.5n
let run_limit = 40u
let off_from = 30n
let off_to = 50n
let first_period = 100n
let start_limit = 2.5u
let start_band = 0.002
let startup_band = 0.01
let settle_band = 0.0003
let settle_limit = 12
let retry_pct = 0.6
let stop_lead = 0.1
let stop_slack = 1n
let slow_margin = 1.3
let tail_time = 200n
let stop_limit = 400
let ictl_base = icontrol_sized
let fast_ratio = 1.5
let fast_hz = 15e6

* 0 for the clock bench; the tracking bench writes 1 here
let track = 0

* window purposes
let for_trim = 1
let for_retry = 2
let for_drift = 3
let for_fast = 4

* temperature of the corner: .temp sets the variable temp, and a deck
* without one runs at 27 C
let corner_temp = 27
if $?temp
  let corner_temp = $temp
end
let at_room = abs(corner_temp - 27) lt 0.01

* Away from 27 C the tracking bench first trims at 27 C (pass 0), then at
* the corner (pass 1)
let pass = 1
if track and not at_room
  let pass = 0
end
let room_code = first_code
let room_ok = 0
let tran_time = 0
let presets = 0

* figures, failing until measured
let code = first_code
let codes_run = 0
let f_start_mhz = 0
let error_pct = -100
let startup_us = 999
let rise_ns = 999
let fall_ns = 999
let duty_pct = 0
let idd_ua = 0
let idd_off_ua = 0
let icontrol_ua = 0
let drift_code = first_code
let drift_pct = -100
let error_15mhz_pct = -100
let pin_ratio = 0
let icontrol_15_ua = 0

while pass le 1
  alterparam b0 = 1
  alterparam b1 = 0
  alterparam b2 = 0
  alterparam b3 = 1
  alterparam b4 = 1
  alterparam b5 = 0
  alterparam enable = 1
  alterparam ictl = $&ictl_base
  reset

  * Gear, because the trapezoidal rule rings on the stiff inner node of
  * every cap_cmim. reset brings back the deck's options and temperature.
  * trtol 2 reads a settled period within 4 ppm and the same as trtol 1 to
  * 10 ppm, for 15% less time (doc/clock.md, Clock bench).
  option method=gear
  option trtol=2
  option reltol=2e-4
  option abstol=1e-10
  option vntol=1e-5
  if pass = 0
    option temp=27
  end
  save clk en vdd vvdd#branch vpin#branch v(xxdut.xxcore.wd)

  * pass state
  let edges = vector(600) * 0
  let edge_count = 0
  let slot_point = 0
  let enable_time = -1
  let phase_start = 1
  let phase_window = 2
  let phase_done = 3
  let phase = phase_start
  let dead = 0
  let now_code = first_code
  let now_ictl = ictl_base
  let want_switch = 0
  let next_code = first_code
  let next_ictl = ictl_base
  let purpose = for_trim
  let switch_count = 0
  let switch_time = 0
  let deadline = 0
  let period_guess = first_period
  let f_start = 0

  * windows: trim, retry, drift and fast, each code, error, period, pin current,
  * supply current, edges and duty
  let window_code = vector(5) * 0
  let window_error = vector(5) * 0 - 100
  let window_ok = vector(5) * 0
  let window_pin = vector(5) * 0
  let window_idd = vector(5) * 0
  let window_hz = vector(5) * 0
  let window_rise = vector(5) * 0 + 999
  let window_fall = vector(5) * 0 + 999
  let window_duty = vector(5) * 0
  let kept = for_trim

  let until = off_to + first_period
  stop when time > $&until
  tran 0.1n $&run_limit 0 $&max_step

  let running = 1
  let stops = 0
  while running
    * a transient that failed leaves no vectors, and a count of stops ends
    * the loop that would follow
    let stops = stops + 1
    if stops gt stop_limit
      let dead = 1
      break
    end
    let points = length(time)
    let now = time[points - 1]

    * A transient that ended short of its stop has failed. $& writes six
    * significant digits, so a stop can come a little before the time asked.
    if now lt until - stop_slack
      let dead = 1
      break
    end

    * paste edges.ctl

    * the supply current with EN still low
    if enable_found
      let supply = -i(vvdd)
      meas tran idd_off_mean avg supply from=$&off_from to=$&off_to
      let idd_off_ua = idd_off_mean * 1e6
    end

    * start at code 25: the ring has until start_limit after EN for its
    * first edge, and then runs until two periods in a row agree within
    * start_band, or at least two periods once past the start limit
    if phase = phase_start and enable_time gt 0
      let past_limit = now ge enable_time + start_limit
      let settled = 0
      if edge_count ge 3
        let period_last = edges[edge_count - 1] - edges[edge_count - 2]
        let period_before = edges[edge_count - 2] - edges[edge_count - 3]
        let settled = abs(period_last / period_before - 1) lt start_band
      end
      if edge_count ge 3 and (settled or past_limit)
        let f_start = 1 / period_last
        let f_start_mhz = f_start / 1e6

        * start-up ends at the edge that closes the last period at code 25
        * more than startup_band off the last one
        let startup_edge = 0
        let edge = 1
        while edge lt edge_count
          let period_now = edges[edge] - edges[edge - 1]
          if abs(period_now / period_last - 1) gt startup_band
            let startup_edge = edge
          end
          let edge = edge + 1
        end
        let startup_us = (edges[startup_edge] - enable_time) * 1e6

        * the trim code from f proportional to 1 / (trim_a + code)
        let estimate = floor((trim_a + first_code) * f_start / target_hz - trim_a + 0.5)
        if estimate lt 0
          let estimate = 0
        end
        if estimate gt last_code
          let estimate = last_code
        end
        let want_switch = 1
        let next_code = estimate
        let next_ictl = ictl_base
        let purpose = for_trim
      end
      if edge_count = 0 and past_limit
        let dead = 1
        let phase = phase_done
      end
      if edge_count gt 0 and want_switch = 0
        let period_now = first_period
        if edge_count ge 2
          let period_now = edges[edge_count - 1] - edges[edge_count - 2]
        end
        if now ge edges[edge_count - 1] + 3 * slow_margin * period_now
          let dead = 1
          let phase = phase_done
        end
      end
    end

    * a window: the period in which the switch falls, one settling period,
    * then the first period within settle_band of the one before it
    if phase = phase_window
      let after_switch = edge_count - switch_count
      let measured = 0
      if after_switch ge 3
        let step = 2
        while step lt after_switch and measured = 0
          let period_now = edges[switch_count + step] - edges[switch_count + step - 1]
          let period_before = edges[switch_count + step - 1] - edges[switch_count + step - 2]
          if abs(period_now / period_before - 1) lt settle_band or step ge settle_limit
            let measured = step
          end
          let step = step + 1
        end
      end
      if measured gt 0
        let window_from = edges[switch_count + measured - 1]
        let window_to = edges[switch_count + measured]
        let hz = 1 / (window_to - window_from)
        let window_code[purpose] = now_code
        let window_hz[purpose] = hz
        let window_error[purpose] = (hz / target_hz - 1) * 100
        let window_ok[purpose] = 1

        * supply and pin current over the period
        let supply = -i(vvdd)
        meas tran idd_window avg supply from=$&window_from to=$&window_to
        let window_idd[purpose] = idd_window * 1e6
        let pin = i(vpin)
        meas tran pin_window avg pin from=$&window_from to=$&window_to
        let window_pin[purpose] = pin_window * 1e6

        * the falling edge inside the period, and 10-90% of it and of the
        * rising edges at both ends, where CLK swings rail to rail
        let level = v(clk)
        let supply_now = v(vdd)
        let supply_level = supply_now[points - 1]
        let low_level = low_fraction * supply_level
        let high_level = high_fraction * supply_level
        let level_before = level[0, points - 2]
        let level_after = level[1, points - 1]
        let time_before = time[0, points - 2]
        let time_after = time[1, points - 1]
        let span = time_after - time_before
        let step_level = level_after - level_before
        let falls = (level_before gt mid_level) * (level_after le mid_level)
        let fall_mid = time_before + (mid_level - level_before) * span / (falls * step_level + 1 - falls)
        let falls = falls * (fall_mid gt window_from) * (fall_mid lt window_to)
        let ups_low = (level_before lt low_level) * (level_after ge low_level)
        let up_low = time_before + (low_level - level_before) * span / (ups_low * step_level + 1 - ups_low)
        let ups_high = (level_before lt high_level) * (level_after ge high_level)
        let up_high = time_before + (high_level - level_before) * span / (ups_high * step_level + 1 - ups_high)
        let downs_high = (level_before gt high_level) * (level_after le high_level)
        let down_high = time_before + (high_level - level_before) * span / (downs_high * step_level + 1 - downs_high)
        let downs_low = (level_before gt low_level) * (level_after le low_level)
        let down_low = time_before + (low_level - level_before) * span / (downs_low * step_level + 1 - downs_low)
        let edges_missed = 0
        let fall_count = floor(mean(falls) * length(falls) + 0.5)
        if fall_count ne 1
          let edges_missed = 1
        end
        let fall_at = vecmax(falls * fall_mid)
        if fall_count = 1
          let window_duty[purpose] = (fall_at - window_from) * hz * 100
        end
        let rise_sum = 0
        let side = 0
        while side lt 2
          let edge_at = window_from
          if side = 1
            let edge_at = window_to
          end
          let low_before = ups_low * (up_low le edge_at) * (up_low gt edge_at - 0.25 / hz)
          let high_after = ups_high * (up_high ge edge_at) * (up_high lt edge_at + 0.25 / hz)
          if vecmax(low_before) lt 1 or vecmax(high_after) lt 1
            let edges_missed = 1
          else
            let rise_sum = rise_sum + vecmin(up_high + 1 - high_after) - vecmax(up_low * low_before)
          end
          let side = side + 1
        end
        let high_before = downs_high * (down_high le fall_at) * (down_high gt fall_at - 0.25 / hz)
        let low_after = downs_low * (down_low ge fall_at) * (down_low lt fall_at + 0.25 / hz)
        if vecmax(high_before) lt 1 or vecmax(low_after) lt 1
          let edges_missed = 1
        end
        if edges_missed = 0
          let window_rise[purpose] = rise_sum / 2 * 1e9
          let window_fall[purpose] = (vecmin(down_low + 1 - low_after) - vecmax(down_high * high_before)) * 1e9
        end

        * what comes after this window
        let phase = phase_done
        if purpose = for_trim
          let kept = for_trim
          if abs(window_error[for_trim]) gt retry_pct
            let next_code = now_code + 1
            if window_error[for_trim] lt 0
              let next_code = now_code - 1
            end
            if next_code ge 0 and next_code le last_code
              let want_switch = 1
              let next_ictl = ictl_base
              let purpose = for_retry
            end
          end
        else
          if purpose = for_retry
            let kept = for_retry
            if abs(window_error[for_trim]) le abs(window_error[for_retry])
              let kept = for_trim
            end
          end
        end
        if purpose = for_drift
          let drift_pct = window_error[for_drift]
        end
        if purpose = for_fast
          let error_15mhz_pct = (hz * fast_ratio * window_pin[kept] / window_pin[for_fast] / fast_hz - 1) * 100
          let pin_ratio = window_pin[for_fast] / window_pin[kept]
          let icontrol_15_ua = window_pin[for_fast]
        end

        * the trim is done: 27 C code, drift code and 15 MHz for the tracking bench
        if want_switch = 0 and (purpose = for_trim or purpose = for_retry)
          let code = window_code[kept]
          if pass = 0
            let room_code = code
            let room_ok = 1
          end
          if pass = 1 and track
            let drift_code = code
            let drift_pct = window_error[kept]
            if at_room = 0
              let drift_code = room_code
              let drift_pct = -100
              if room_ok and drift_code = window_code[for_trim]
                let drift_pct = window_error[for_trim]
              end
              if room_ok and window_ok[for_retry] and drift_code = window_code[for_retry]
                let drift_pct = window_error[for_retry]
              end
              if room_ok and drift_pct = -100
                let want_switch = 1
                let next_code = drift_code
                let next_ictl = ictl_base
                let purpose = for_drift
              end
            end
          end
        end
        if pass = 1 and track and want_switch = 0 and purpose ne for_fast
          let want_switch = 1
          let next_code = code
          let next_ictl = fast_ratio * ictl_base
          let purpose = for_fast
        end
      end

      * a window whose edges stop coming has lost its ring
      let last_seen = switch_time
      if edge_count gt switch_count
        let last_seen = edges[edge_count - 1]
      end
      if measured = 0 and (now ge deadline or now ge last_seen + 3 * slow_margin * period_guess)
        let dead = 1
        let phase = phase_done
      end
    end

    * switch to the next code and Icontrol, a tenth of a period after an edge
    if want_switch
      let want_switch = 0
      if next_code ne now_code
        let supply_now = v(vdd)
        let supply_level = supply_now[points - 1]
        let level0 = (next_code % 2) * supply_level
        let level1 = (floor(next_code / 2) % 2) * supply_level
        let level2 = (floor(next_code / 4) % 2) * supply_level
        let level3 = (floor(next_code / 8) % 2) * supply_level
        let level4 = (floor(next_code / 16) % 2) * supply_level
        let level5 = (floor(next_code / 32) % 2) * supply_level
        alter vt0 dc = $&level0
        alter vt1 dc = $&level1
        alter vt2 dc = $&level2
        alter vt3 dc = $&level3
        alter vt4 dc = $&level4
        alter vt5 dc = $&level5
      end
      if next_ictl ne now_ictl
        alter iref dc = $&next_ictl
      end
      let period_guess = (trim_a + next_code) / (trim_a + first_code) / f_start * ictl_base / next_ictl
      let now_code = next_code
      let now_ictl = next_ictl
      let codes_run = codes_run + (pass eq 1) * (purpose eq for_trim or purpose eq for_retry)
      let switch_count = edge_count
      let switch_time = now
      let deadline = now + (settle_limit + 2) * slow_margin * period_guess
      let phase = phase_window
    end

    * next stop: a tenth of a period after the edge that may complete the
    * step, never past the deadline; a period on before the ring starts
    if phase = phase_done
      let running = 0
    else
      let period_now = period_guess
      if phase = phase_start
        let period_now = first_period
      end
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
      if phase = phase_start and enable_time gt 0 and edge_count = 0
        if until gt enable_time + start_limit
          let until = enable_time + start_limit + stop_slack
        end
      end
      if phase = phase_window and until gt deadline
        let until = deadline + stop_slack
      end
      delete all
      stop when time > $&until
      resume
    end
  end
  delete all

  * figures of the trim at the corner's own temperature
  let points = length(time)
  let end_time = time[points - 1]
  let tran_time = tran_time + end_time
  if pass = 1
    if dead = 0 and window_ok[kept]
      let error_pct = window_error[kept]
      let rise_ns = window_rise[kept]
      let fall_ns = window_fall[kept]
      let duty_pct = window_duty[kept]
      let idd_ua = window_idd[kept]
      let icontrol_ua = window_pin[kept]
    else
      * A dead ring fails every figure but the currents, read over the
      * end of the run
      let tail_from = end_time - tail_time
      let supply = -i(vvdd)
      meas tran idd_tail avg supply from=$&tail_from to=$&end_time
      let idd_ua = idd_tail * 1e6
      let pin = i(vpin)
      meas tran pin_tail avg pin from=$&tail_from to=$&end_time
      let icontrol_ua = pin_tail * 1e6
      let startup_us = 999
      let code = now_code
      if track
        let drift_pct = -100
        let error_15mhz_pct = -100
      end
    end
  end
  if pass = 0 and dead
    let room_ok = 0
  end

  * every rise of the watchdog after EN is a preset in normal running
  if enable_time gt 0
    let wd_high = v(xxdut.xxcore.wd) gt mid_level
    let after_enable = time gt enable_time
    let wd_rising = (wd_high[1, points - 1] gt wd_high[0, points - 2]) * after_enable[1, points - 1]
    let presets = presets + floor(mean(wd_rising) * length(wd_rising) + 0.5)
  end
  destroy all
  let pass = pass + 1
end

* figures
let tran_us = tran_time * 1e6
let temp_c = corner_temp
print code
print codes_run
print f_start_mhz
print error_pct
print startup_us
print rise_ns
print fall_ns
print duty_pct
print idd_ua
print idd_off_ua
print icontrol_ua
print presets
if track
  print drift_code
  print drift_pct
  print error_15mhz_pct
  print pin_ratio
  print icontrol_15_ua
end
print temp_c
print tran_us
shell tclsh $ROOT/bench/cpu_time.tcl
.endc
