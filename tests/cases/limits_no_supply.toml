kind = "analog"

[[corner]]
name = "tt"
process = "tt"
temp = 27

[[spec]]
name = "phase_range"
min = 45
