.control
* Recovery of the clock from stuck and slow states, and from short EN low
* pulses, at the 10 MHz and the 5 MHz point (the sized Icontrol and half of it, code 25)
*
* Single-ramp mode is read from which capacitors are above VREF1. In it the
* state s = [C1] + 2 [C2] + 4 [C3] + 8 [C4] walks the cycle 8 9 1 3 2 6 4 12,
* eight steps a period, and every other step is a fault. A case has
* recovered once 24 steps of the cycle (three periods) follow the last
* fault step; its recovery time is that of the last fault step, counted from
* the start of the run or from the EN pulse. A case runs in chunks of one
* nominal period and ends as soon as it has recovered, or fails with 999 us
* once 2 us and three periods have passed after its start or pulse.

* constants
let mid_level = 0.6
let hold_steps = 24
let limit_time = 2u
let max_step = 0.5n
let never_us = 999

* the cycle's steps, as 16 s(before) + s(after)
compose cycle_steps values 137 145 19 50 38 100 76 200

* the points: Icontrol and the nominal period
let point_ictl = vector(2)
let point_ictl[0] = icontrol_sized
let point_ictl[1] = icontrol_sized / 2
compose point_period values 100n 200n

* states: C1 to C4 at the start
*   all_low, all_high (design review R2), two_ramp (C2 and C4 above VREF1,
*   so that stages 1 and 3 would ramp together), each capacitor in turn at
*   0.14 V with the rest at 0 V (issue 7), and the late edge: C2 at the
*   level found below, so that C3 creeps up to VREF2 just before the
*   watchdog fires, and the preset comes one timeout later
compose state_c1 values 0 0.30 0 0.14 0    0    0    0
compose state_c2 values 0 0.50 0.45 0 0.14 0    0    0
compose state_c3 values 0 0.35 0 0    0    0.14 0    0
compose state_c4 values 0 0.45 0.45 0 0    0    0.14 0
let states = length(state_c1)
let late_state = states - 1

* EN low pulses in a running clock, from the start state, at two phases
compose pulse_widths values 2n 5n 20n 2n 5n 20n
compose pulse_delays values 1.3 1.3 1.3 1.8 1.8 1.8
let pulses = length(pulse_widths)

* The short form runs at the 5 MHz point all_low and c4 with the latch
* clear, the late edge bisected in three steps, all_low with the latch set
* and a 5 ns pulse, by their places in casenames. The long form (make long)
* runs every case at both points and bisects in six steps.
let run_10 = 0
let run_5 = 1
compose run_cases values 0 6 7 8 17
let late_steps = 3

set casenames = ( all_low_clear all_high_clear two_ramp_clear c1_clear c2_clear c3_clear c4_clear late_edge_clear all_low_set all_high_set two_ramp_set c1_set c2_set c3_set c4_set late_edge_set pulse_2ns_a pulse_5ns_a pulse_20ns_a pulse_2ns_b pulse_5ns_b pulse_20ns_b )

* every case of one point: each state with the preset latch clear and then
* set, then each pulse
let cases = 2 * states + pulses

* figures, failing until measured
let worst_us = never_us
let worst_10_us = never_us
let worst_5_us = never_us
let presets = 0
let watchdog_us = never_us
let watchdog_periods = 0
let tran_time = 0
let measured_cases = 0
let recovery_10 = vector(cases) * 0
let recovery_5 = vector(cases) * 0

let point = 0
while point < 2
  let point_runs = (point eq 0) * run_10 + (point eq 1) * run_5
  if point_runs = 0
    let point = point + 1
    continue
  end
  let ictl_now = point_ictl[point]
  let period_now = point_period[point]
  let chunk = period_now
  set pointname = "10mhz_us"
  set pointlevel = "10mhz_v"
  if point = 1
    set pointname = "5mhz_us"
    set pointlevel = "5mhz_v"
  end

  * late edge: C2 from which the first DIS1 edge beats the watchdog, each
  * trial run until the first of the two
  let late_low = 0
  let late_high = 0.4
  let step = 0
  while step < late_steps
    let c2 = (late_low + late_high) / 2
    let t_end = 2 * limit_time
    alterparam ictl = $&ictl_now
    alterparam c1_ic = 0
    alterparam c2_ic = $&c2
    alterparam c3_ic = 0
    alterparam c4_ic = 0
    alterparam latch_ic = 0
    alterparam pulse_at = 1
    reset
    option method=gear
    option reltol=2e-4
    option trtol=1
    option abstol=1e-10
    option vntol=1e-5
    save v(xxdut.xxcore.wd) v(xxdut.dis1)
    stop when v(xxdut.xxcore.wd) > $&mid_level
    stop when v(xxdut.dis1) > $&mid_level
    tran 0.1n $&t_end 0 $&max_step
    let tran_time = tran_time + time[length(time) - 1]
    if vecmax(v(xxdut.dis1)) > mid_level
      let late_high = c2
    else
      let late_low = c2
    end
    delete all
    destroy all
    let step = step + 1
  end
  let late_c2 = late_high
  let state_c2[late_state] = late_c2
  echo "late_edge_c2_$pointlevel = $&late_c2"
  let case_index = 0
  while case_index < length(run_cases)
    * the case's start state and pulse; ngspice cannot index a list of one
    let index = run_cases
    if length(run_cases) > 1
      let index = run_cases[case_index]
    end
    let state = index % states
    let latch = 0
    if index >= states
      let latch = 1
    end
    let c1 = state_c1[state]
    let c2 = state_c2[state]
    let c3 = state_c3[state]
    let c4 = state_c4[state]
    let pulse_at = 1
    let pulse_width = 2n
    let t_from = 0
    if index >= 2 * states
      let latch = 0
      let c1 = 0
      let c2 = 0
      let c3 = 0
      let c4 = 0.6
      let pulse_width = pulse_widths[index - 2 * states]
      let pulse_at = pulse_delays[index - 2 * states] * period_now
      let t_from = pulse_at
    end
    alterparam ictl = $&ictl_now
    alterparam c1_ic = $&c1
    alterparam c2_ic = $&c2
    alterparam c3_ic = $&c3
    alterparam c4_ic = $&c4
    alterparam latch_ic = $&latch
    alterparam pulse_at = $&pulse_at
    alterparam pulse_width = $&pulse_width
    reset

    * reset brings back the deck's options and forgets the saves. Gear and
    * reltol 2e-4 as in the clock bench, and trtol 1 in place of the default
    * 7. Without the tighter trtol one case at each corner stopped on a time
    * step too small at the edge of the watchdog preset, where the preset
    * latch flips (c1_clear at 5 MHz at tt, at 10 MHz at ff_hot, late_edge at
    * 5 MHz at ss_cold); the same case with the run cut into other chunks
    * went through, so these stops are numerical. reltol 1e-4 alone still
    * stopped once at ff_hot; trtol 1 ran all 132 cases.
    option method=gear
    option reltol=2e-4
    option trtol=1
    option abstol=1e-10
    option vntol=1e-5
    save v(xxdut.xxcore.c1) v(xxdut.xxcore.c2) v(xxdut.xxcore.c3) v(xxdut.xxcore.c4)
    save v(xxdut.vref1) v(xxdut.xxcore.wd)

    * run chunk by chunk until the case has recovered or its time is up
    let t_end = t_from + limit_time + 3 * period_now
    let until = chunk
    if t_from > 0
      let until = t_from + chunk
    end
    stop when time > $&until
    tran 0.1n $&t_end 0 $&max_step
    let recovered = 0
    let running = 1
    while running
      let points = length(time)
      let last_time = time[points - 1]

      * a transient that stopped short of its chunk has failed
      if last_time < until and last_time < t_end - 1p
        let running = 0
      end
      let above = (v(xxdut.xxcore.c1) gt v(xxdut.vref1)) + 2 * (v(xxdut.xxcore.c2) gt v(xxdut.vref1))
      let above = above + 4 * (v(xxdut.xxcore.c3) gt v(xxdut.vref1)) + 8 * (v(xxdut.xxcore.c4) gt v(xxdut.vref1))
      let before = above[0, points - 2]
      let after = above[1, points - 1]
      let step_code = 16 * before + after
      let in_cycle = step_code * 0
      let step = 0
      while step < 8
        let in_cycle = in_cycle + (step_code eq cycle_steps[step])
        let step = step + 1
      end
      let moved = before ne after
      let fault = moved * (1 - in_cycle)
      let step_time = time[1, points - 1]
      let last_fault = vecmax(fault * step_time)
      let held_from = last_fault
      if t_from > held_from
        let held_from = t_from
      end
      let steps_held = floor(mean(in_cycle * (step_time gt held_from)) * length(step_time) + 0.5)
      if steps_held >= hold_steps and running
        let recovered = 1
        let running = 0
      end
      if last_time >= t_end - 1p
        let running = 0
      end
      if running
        delete all
        let until = until + chunk
        stop when time > $&until
        resume
      end
    end
    delete all
    let tran_time = tran_time + last_time

    * recovery time of the case
    let case_us = never_us
    if recovered
      let case_us = (held_from - t_from) * 1e6
    end
    if point = 0
      let recovery_10[index] = case_us
    else
      let recovery_5[index] = case_us
    end
    let caseindex = index + 1
    set caseindex = "$&caseindex"
    echo "recovery_$casenames[$caseindex]_$pointname = $&case_us"
    let measured_cases = measured_cases + 1

    * watchdog presets: rising edges of WD
    let wd_high = v(xxdut.xxcore.wd) gt mid_level
    let wd_rises = floor(mean(wd_high[1, points - 1] gt wd_high[0, points - 2]) * (points - 1) + 0.5)
    if index >= 2 * states
      let presets = presets + wd_rises
    end

    * the timeout, from the all-low case with the latch clear at the first
    * point that runs, and the period over the last two periods of that case
    if (point = 0 or run_10 = 0) and index = 0 and recovered and wd_rises > 0
      let wd_first = vecmin(step_time + 1 - (wd_high[1, points - 1] gt wd_high[0, points - 2]))
      let cycle_time = in_cycle * step_time
      let rank = 0
      while rank < 16
        let cycle_time = cycle_time * (cycle_time lt vecmax(cycle_time))
        let rank = rank + 1
      end
      let period_seen = (vecmax(in_cycle * step_time) - vecmax(cycle_time)) / 2
      let watchdog_us = wd_first * 1e6
      let watchdog_periods = wd_first / period_seen
    end

    destroy all
    let case_index = case_index + 1
  end
  let point = point + 1
end

* worst case of each point that ran and of both
if measured_cases = (run_10 + run_5) * length(run_cases)
  let worst_us = 0
  if run_10
    let worst_10_us = vecmax(recovery_10)
    let worst_us = worst_10_us
  end
  if run_5
    let worst_5_us = vecmax(recovery_5)
    if worst_5_us > worst_us
      let worst_us = worst_5_us
    end
  end
end

* figures
let tran_us = tran_time * 1e6
print worst_us
if run_10
  print worst_10_us
end
if run_5
  print worst_5_us
end
print presets
print watchdog_us
print watchdog_periods
print tran_us
shell tclsh $ROOT/bench/cpu_time.tcl
.endc
