kind = "analog"
kit = "ihp-sg13g2"



[[spec]]
name = "energy"
figure = "energy.conversion_pj"
max = 2.0
