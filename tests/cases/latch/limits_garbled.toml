kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"   # hot and low
process = "ss"
vdd = "low"
temp = 125

[[spec]]
name = "energy"
figure = "energy.conversion_pj"
max = 2.0
