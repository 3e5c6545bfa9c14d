** test netlist: the ports of tdc_stage with a bank of two units, typed for tests/rules.test
.subckt tdc_stage CI CO DI DO TC[1] TC[0] TD[1] TD[0] VDD VSS
.ends
.subckt tdc_latch C D K Q VDD VSS
.ends
