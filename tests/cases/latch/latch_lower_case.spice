* latch bench case: the latch's ports in lower case, as an extracted netlist may give them
.subckt tdc_latch c d k q vdd vss
.ends
