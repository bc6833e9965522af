.control
* constants
let mid_level = 0.6
let max_step = 0.5n
let run_limit = 40u
let reference_ictl = icontrol_sized
let nominal_hz = 10e6
let low_hz = 5e6
let high_hz = 15e6
let first_period = 100n
let start_limit = 2.5u
let settle_band = 0.001
let settle_limit = 12
let end_retries = 2
let stop_lead = 0.1
let stop_slack = 1n
let slow_margin = 1.3
let stop_limit = 4000
let dead_pct = 999

* Icontrol stays within these whatever a fit through two points predicts
let least_ictl = 2u
let most_ictl = 200u

* Targets after the 40 uA point, the ends 1% outside 5 and 15 MHz. They run
* from the top down, so that each lies a short step from the two points
* that predict its Icontrol. The long form (make long) writes fourteen.
compose point_targets values 15.15e6 13.333e6 11.667e6 8.333e6 6.667e6 4.95e6
let points = length(point_targets) + 1
let top_point = 1
let bottom_point = points - 1

* sweep state; point_ictl is the mirror's input that aims a point, point_pin
* the pin current that the fit is made against
let point_ictl = vector(points) * 0
let point_pin = vector(points) * 0
let point_hz = vector(points) * 0
let point = 0
let filled = 0
let retries = 0
let dead = 0
let ictl_now = reference_ictl
let expected_hz = nominal_hz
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

alterparam ictl = $&reference_ictl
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

* One transient for every point. Each point after the first drops the
* period in which its step of Icontrol falls and one settling period, then
* measures the first period within settle_band of the one before it, at
* most settle_limit periods on. The 40 uA point does the same from EN.
let edges = vector(2000) * 0
let edge_count = 0
let slot_point = 0
let enable_time = -1
let switch_count = 0
let switch_time = 0
let period_guess = 1 / expected_hz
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
    let dead = 1
    break
  end
  let samples = length(time)
  let now = time[samples - 1]
  let end_time = now

  * a transient that ended short of its stop has failed
  if now lt until - stop_slack
    let dead = 1
    break
  end

  * paste edges.ctl
  if enable_found
    let switch_time = enable_time
  end

  * the point's measured period
  let next_point = 0
  if enable_time gt 0
    let after_switch = edge_count - switch_count
    let last_step = settle_limit
    if point = 0 and filled = 0
      let last_step = after_switch
    end
    let measured = 0
    let step = 2
    while step lt after_switch and step le last_step and measured = 0
      let period_now = edges[switch_count + step] - edges[switch_count + step - 1]
      let period_before = edges[switch_count + step - 1] - edges[switch_count + step - 2]
      if abs(period_now / period_before - 1) lt settle_band
        let measured = step
      end
      let step = step + 1
    end

    * a point that settles too slowly, or a ring that has stopped, is dead
    let last_seen = switch_time
    if edge_count gt switch_count
      let last_seen = edges[edge_count - 1]
    end
    if measured = 0
      if after_switch gt last_step
        let dead = 1
      end
      if point = 0 and filled = 0 and now ge enable_time + start_limit
        let dead = 1
      end
      if (edge_count gt 0 or switch_count gt 0) and now ge last_seen + 3 * slow_margin * period_guess
        let dead = 1
      end
    end
    if dead
      let point_ictl[point] = ictl_now
      let point_hz[point] = 0
      let pin = i(vpin)
      let pin_from = now - 100n
      meas tran pin_dead avg pin from=$&pin_from to=$&now
      let point_pin[point] = pin_dead
      break
    end

    if measured gt 0
      let window_from = edges[switch_count + measured - 1]
      let window_to = edges[switch_count + measured]
      let f_now = 1 / (window_to - window_from)
      let pin = i(vpin)
      meas tran pin_window avg pin from=$&window_from to=$&window_to
      let point_ictl[point] = ictl_now
      let point_pin[point] = pin_window
      let point_hz[point] = f_now
      let filled = point + 1
      let next_point = 1

      * an end short of 5 or 15 MHz runs again, closer, at most twice
      let short = 0
      if point = top_point and f_now lt high_hz
        let short = 1
      end
      if point = bottom_point and f_now gt low_hz
        let short = 1
      end
      if short and retries lt end_retries
        let retries = retries + 1
      else
        let retries = 0
        let point = point + 1
      end
      if point ge points
        let running = 0
        break
      end

      * next Icontrol on the line through the two points closest to its target,
      * or in proportion from the closest while there is only one
      let target = point_targets[point - 1]
      let distance = abs(point_hz - target)
      let nearest = 0
      let second = -1
      let slot = 1
      while slot lt filled
        if distance[slot] lt distance[nearest]
          let second = nearest
          let nearest = slot
        else
          if second lt 0
            let second = slot
          else
            if distance[slot] lt distance[second]
              let second = slot
            end
          end
        end
        let slot = slot + 1
      end
      let ictl_next = point_ictl[nearest] * target / point_hz[nearest]
      if second ge 0
        if point_ictl[nearest] ne point_ictl[second]
          let hz_per_amp = (point_hz[nearest] - point_hz[second]) / (point_ictl[nearest] - point_ictl[second])
          if hz_per_amp gt 0
            let ictl_next = point_ictl[nearest] + (target - point_hz[nearest]) / hz_per_amp
          end
        end
      end
      if ictl_next lt least_ictl
        let ictl_next = least_ictl
      end
      if ictl_next gt most_ictl
        let ictl_next = most_ictl
      end
      let ictl_now = ictl_next
      let expected_hz = target
      alter iref dc = $&ictl_now
      let switch_count = edge_count
      let switch_time = now
      let period_guess = 1 / expected_hz
    end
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
let tran_time = end_time

* points in order of the pin current
let sorted_ictl = point_pin
let sorted_hz = point_hz
let slot = 0
while slot lt points - 1
  let least = slot
  let other = slot + 1
  while other lt points
    if sorted_ictl[other] lt sorted_ictl[least]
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

* least-squares line of f against the pin current, in MHz and uA
if dead = 0
  let x = sorted_ictl * 1e6
  let y = sorted_hz / 1e6
  let x_mean = mean(x)
  let y_mean = mean(y)
  let x_spread = mean((x - x_mean) * (x - x_mean))
  if x_spread gt 0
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
let slot = 0
while slot lt points
  let place = slot + 1
  set label = "$&place"
  let ictl_{$label}_ua = sorted_ictl[slot] * 1e6
  let f_{$label}_mhz = sorted_hz[slot] / 1e6
  print ictl_{$label}_ua
  print f_{$label}_mhz
  let slot = slot + 1
end
print tran_us
shell tclsh $ROOT/bench/cpu_time.tcl
.endc
