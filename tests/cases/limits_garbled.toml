# limits with a garbled line inside a corner table
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd 1.2
temp = 27
