* latch bench case: a netlist that holds another cell
.subckt tdc_other C D K Q VDD VSS
.ends
