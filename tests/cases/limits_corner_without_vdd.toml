# limits whose only corner has no supply voltage
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
temp = 27
