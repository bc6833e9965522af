# Limits of the mixed-netlist judge tests: the clock's three corners and a
# few rows of each kind

kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.2
temp = 0
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.2
temp = 85
res = "bcs"
cap = "bcs"

[[spec]]
name = "frequency"
figure = "clock.error_pct"
min = -1.5
max = 1.5
unit = "%"

[[spec]]
name = "frequency_mc"
figure = "clock.error_pct"
min = -1.5
max = 1.5
unit = "%"
samples = 3

[[spec]]
name = "rise_time"
figure = "clock.rise_ns"
max = 1.0
unit = "ns"

[[spec]]
name = "duty_low"
figure = "clock.duty_pct"
min = 45
unit = "%"

[[spec]]
name = "supply_current"
figure = "clock.idd_ua"
max = 250
unit = "uA"
corners = ["tt"]

[[spec]]
name = "fall_time_goal"
figure = "clock.fall_ns"
max = 0.4
unit = "ns"
stretch = true

[[spec]]
name = "frequency_15mhz"
figure = "tracking.error_15mhz_pct"
min = -1.5
max = 1.5
unit = "%"
