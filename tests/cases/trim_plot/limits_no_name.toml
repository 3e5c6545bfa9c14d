[[corner]]
name = "tt"
process = "tt"

[[corner]]
process = "ss"
vdd = 1.08
