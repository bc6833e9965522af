# limits with a value that is neither a string, number, boolean nor list
kind = "analog"

[[corner]]
name = "tt"
process = tt
vdd = 1.2
temp = 27
