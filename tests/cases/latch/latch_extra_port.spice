* latch bench case: a latch with a port that the bench does not know
.subckt tdc_latch C D K Q R VDD VSS
.ends
