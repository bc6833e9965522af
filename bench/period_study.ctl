.control
* Periods of the clock at code 25 for 2.4 us after EN, then for 1.2 us
* after the mirror's input steps to 1.5 times: the numerical scatter of a
* settled period, and how the period settles after EN and after the step
let mid_level = 0.6
let max_step = 0.5n
let step_at = 2.4u
let run_end = 3.6u
let fast_ictl = 1.5 * icontrol_sized
let settled_from = 12
let shown = 8

option method=gear
option trtol=2
option reltol=2e-4
option abstol=1e-10
option vntol=1e-5
save clk en
stop when time > $&step_at
tran 0.1n $&run_end 0 $&max_step
alter iref dc = $&fast_ictl
delete all
resume

* rising edges in order
let points = length(time)
let level = v(clk)
let level_before = level[0, points - 2]
let level_after = level[1, points - 1]
let time_before = time[0, points - 2]
let time_after = time[1, points - 1]
let rising = (level_before lt mid_level) * (level_after ge mid_level) * (time_after gt 51n)
let crossing = time_before + (mid_level - level_before) * (time_after - time_before) / (rising * (level_after - level_before) + 1 - rising)
let count = floor(mean(rising) * length(rising) + 0.5)
let edges = vector(count)
let later = crossing + 1 - rising
let edge = 0
while edge lt count
  let edges[edge] = vecmin(later)
  let later = later + (later le edges[edge])
  let edge = edge + 1
end
let periods = edges[1, count - 1] - edges[0, count - 2]

* periods wholly before and wholly after the step
let before = 0
let edge = 1
while edge lt count
  if edges[edge] lt step_at
    let before = edge
  end
  let edge = edge + 1
end
let slow_count = before
let fast_first = before + 1

* scatter: rms of the settled periods about a straight line, in ppm
let settled = periods[settled_from, slow_count - 1]
let settled_count = length(settled)
let index = vector(settled_count)
let index_mean = mean(index)
let settled_mean = mean(settled)
let slope = mean((index - index_mean) * (settled - settled_mean)) / mean((index - index_mean) * (index - index_mean))
let residual = settled - settled_mean - slope * (index - index_mean)
let scatter_ppm = sqrt(mean(residual * residual)) / settled_mean * 1e6
let drift_ppm = slope / settled_mean * 1e6
let settled_ns = settled_mean * 1e9

* each of the first periods after EN and after the step against the last
* period before the step and the last of the run
let slow_last = periods[slow_count - 1]
let fast_last = periods[count - 2]
let fast_ns = fast_last * 1e9
let slot = 0
while slot lt shown
  let place = slot + 1
  set label = "$&place"
  let start_{$label}_pct = (periods[slot] / slow_last - 1) * 100
  let step_{$label}_pct = (periods[fast_first + slot] / fast_last - 1) * 100
  print start_{$label}_pct
  print step_{$label}_pct
  let slot = slot + 1
end
print settled_count
print settled_ns
print scatter_ppm
print drift_ppm
print fast_ns
shell tclsh $ROOT/bench/cpu_time.tcl
.endc
