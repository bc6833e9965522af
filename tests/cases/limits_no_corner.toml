# limits without a corner table
kind = "analog"

[[spec]]
name = "trim_step"
figure = "trimsweep.step_max_pct"
max = 1.2
