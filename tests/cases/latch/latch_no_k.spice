* latch bench case: a latch without the capture clock K
.subckt tdc_latch C D Q VDD VSS
.ends
