* latch bench case: the latch's ports in another order, as an extracted netlist may give them
.subckt tdc_latch Q K C D VSS VDD
.ends
