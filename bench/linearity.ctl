.control
* constants
let mid_level = 0.6
let max_step = 0.5n
let enable_at = 50n
let reference_ictl = 40u
let nominal_hz = 10e6
let low_hz = 5e6
let high_hz = 15e6
let settle_periods = 5
let measured_periods = 10
let fewest_periods = 3
let end_retries = 2
let dead_pct = 999

* Icontrol stays within these whatever a fit through two points predicts
let least_ictl = 2u
let most_ictl = 200u

* Targets after the 40 uA run, the ends 1% outside 5 and 15 MHz. They run
* from the top down, so that each lies a short step from the two points
* that predict its Icontrol.
compose point_targets values 15.15e6 13.333e6 11.667e6 8.333e6 6.667e6 4.95e6
let points = length(point_targets) + 1
let top_point = 1
let bottom_point = points - 1

* sweep state
let point_ictl = vector(points) * 0
let point_pin = vector(points) * 0
let point_hz = vector(points) * 0
let point = 0
let filled = 0
let ictl_now = reference_ictl
let expected_hz = nominal_hz
let stretched = 0
let retries = 0
let dead = 0
let run_time = 0
let tran_time = 0
let f_now = 0
let pin_now = 0
let periods = 0
let target = 0
let nearest = 0
let second = 0
let ictl_next = 0
let hz_per_amp = 0
let slot = 0

* figures, failing until measured
let dev_max_pct = dead_pct
let slope_mhz_per_ua = 0
let intercept_mhz = dead_pct
let f_min_mhz = dead_pct
let f_max_mhz = 0

while point < points
  alterparam ictl = $&ictl_now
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
  save clk en vpin#branch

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

  * pin current over the measured periods, or over the run's last 100 ns
  * for a ring that has stopped
  let pin = i(vpin)
  let pin_from = run_time - 100n
  let pin_to = run_time
  if f_now > 0
    let pin_from = edge_first
    let pin_to = edge_last
  end
  meas tran pin_measured avg pin from=$&pin_from to=$&pin_to
  let pin_now = pin_measured
  destroy all

  * a dead ring ends the sweep, its point kept at 0 MHz
  if f_now = 0
    let dead = 1
    let point_ictl[point] = ictl_now
    let point_pin[point] = pin_now
    let point_hz[point] = 0
    break
  end

  * a clock slower than expected runs once more, long enough for it
  if periods < measured_periods and stretched = 0
    let stretched = 1
    let expected_hz = f_now
  else
    let stretched = 0
    let point_ictl[point] = ictl_now
    let point_pin[point] = pin_now
    let point_hz[point] = f_now
    let filled = point + 1

    * an end short of 5 or 15 MHz runs again, closer, at most twice
    let short = 0
    if point = top_point and f_now < high_hz
      let short = 1
    end
    if point = bottom_point and f_now > low_hz
      let short = 1
    end
    if short and retries < end_retries
      let retries = retries + 1
    else
      let retries = 0
      let point = point + 1
    end

    * next Icontrol on the line through the two points closest to its target,
    * or in proportion from the closest while there is only one
    if point < points
      let target = point_targets[point - 1]
      let distance = abs(point_hz - target)
      let nearest = 0
      let second = -1
      let slot = 1
      while slot < filled
        if distance[slot] < distance[nearest]
          let second = nearest
          let nearest = slot
        else
          if second < 0
            let second = slot
          else
            if distance[slot] < distance[second]
              let second = slot
            end
          end
        end
        let slot = slot + 1
      end
      let ictl_next = point_ictl[nearest] * target / point_hz[nearest]
      if second >= 0
        if point_ictl[nearest] ne point_ictl[second]
          let hz_per_amp = (point_hz[nearest] - point_hz[second]) / (point_ictl[nearest] - point_ictl[second])
          if hz_per_amp > 0
            let ictl_next = point_ictl[nearest] + (target - point_hz[nearest]) / hz_per_amp
          end
        end
      end
      if ictl_next < least_ictl
        let ictl_next = least_ictl
      end
      if ictl_next > most_ictl
        let ictl_next = most_ictl
      end
      let ictl_now = ictl_next
      let expected_hz = target
    end
  end
end

* points in order of the pin current, which the fit is made against; the
* mirror's input only aims each point
let sorted_ictl = point_pin
let sorted_hz = point_hz
let slot = 0
while slot < points - 1
  let least = slot
  let other = slot + 1
  while other < points
    if sorted_ictl[other] < sorted_ictl[least]
      let least = other
    end
    let other = other + 1
  end
  let swap_ictl = sorted_ictl[slot]
  let swap_hz = sorted_hz[slot]
  let sorted_ictl[slot] = sorted_ictl[least]
  let sorted_hz[slot] = sorted_hz[least]
  let sorted_ictl[least] = swap_ictl
  let sorted_hz[least] = swap_hz
  let slot = slot + 1
end

* least-squares line of f against Icontrol, in MHz and uA
if dead = 0
  let x = sorted_ictl * 1e6
  let y = sorted_hz / 1e6
  let x_mean = mean(x)
  let y_mean = mean(y)
  let x_spread = mean((x - x_mean) * (x - x_mean))
  if x_spread > 0
    let slope_mhz_per_ua = mean((x - x_mean) * (y - y_mean)) / x_spread
    let intercept_mhz = y_mean - slope_mhz_per_ua * x_mean
    let fit = slope_mhz_per_ua * x + intercept_mhz
    let dev_max_pct = vecmax(abs(y - fit) / y) * 100
    let f_min_mhz = vecmin(y)
    let f_max_mhz = vecmax(y)
  end
end

* figures; points that never ran read 0
let tran_us = tran_time * 1e6
print dev_max_pct
print slope_mhz_per_ua
print intercept_mhz
print f_min_mhz
print f_max_mhz
set ictl_names = ( ictl_1_ua ictl_2_ua ictl_3_ua ictl_4_ua ictl_5_ua ictl_6_ua ictl_7_ua )
set f_names = ( f_1_mhz f_2_mhz f_3_mhz f_4_mhz f_5_mhz f_6_mhz f_7_mhz )
let slot = 0
while slot < points
  let place = slot + 1
  set place = "$&place"
  let $ictl_names[$place] = sorted_ictl[slot] * 1e6
  let $f_names[$place] = sorted_hz[slot] / 1e6
  print $ictl_names[$place]
  print $f_names[$place]
  let slot = slot + 1
end
print tran_us
shell tclsh $ROOT/bench/cpu_time.tcl
.endc
