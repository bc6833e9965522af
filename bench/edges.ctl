* EN's crossing of mid_level, once (enable_found is 1 on the stop that finds
* it), and the rising CLK edges after it since the last stop, interpolated
* between points and appended in order to edges; pasted into the control
* blocks that run a clock in stops
let stored = length(time)
let enable_found = 0
if enable_time lt 0
  let en_level = v(en)
  let en_high = en_level ge mid_level
  let en_rise = en_high[1, stored - 1] gt en_high[0, stored - 2]
  if vecmax(en_rise) gt 0
    let en_before = en_level[0, stored - 2]
    let en_after = en_level[1, stored - 1]
    let time_before = time[0, stored - 2]
    let time_after = time[1, stored - 1]
    let en_cross = time_before + (mid_level - en_before) * (time_after - time_before) / (en_rise * (en_after - en_before) + 1 - en_rise)
    let enable_time = vecmin(en_cross + 1 - en_rise)
    let enable_found = 1
  end
end
if enable_time gt 0 and stored - slot_point ge 2
  let level = v(clk)
  let level_before = level[slot_point, stored - 2]
  let level_after = level[slot_point + 1, stored - 1]
  let time_before = time[slot_point, stored - 2]
  let time_after = time[slot_point + 1, stored - 1]
  let rising = (level_before lt mid_level) * (level_after ge mid_level)
  let crossing = time_before + (mid_level - level_before) * (time_after - time_before) / (rising * (level_after - level_before) + 1 - rising)
  let fresh = rising * (crossing gt enable_time)
  let seen = floor(mean(fresh) * length(fresh) + 0.5)
  let later = crossing + 1 - fresh
  let added = 0
  while added lt seen and edge_count lt length(edges)
    let edges[edge_count] = vecmin(later)
    let later = later + (later le edges[edge_count])
    let edge_count = edge_count + 1
    let added = added + 1
  end
  let slot_point = stored - 1
end
