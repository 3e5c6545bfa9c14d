kind = "analog"
kit = "ihp-sg13g2"

# the two trim corners of the case
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
process = "ss"
name = 'slow'   # literal string
vdd = 1.08
temp = 125
params = {vddio = 3.0}

[[spec]]
name = "trim_step_min"
figure = "trim.step_min_ps"
min = 0.5
corners = [
    "tt",
    "slow",
]
stretch = false
