set trim_n 3
set skew_units 1.5
set unit_w 0.30
set unit_l 0.26

set element_l 0.13

set clock_wn1 0.50
set clock_wp1 1.00
set clock_wn2 0.40
set clock_wp2 0.80

set data_wn1 0.50
set data_wp1 1.00
set data_wn2 0.40
set data_wp2 0.80
set data_speedup_w 0.30

set latch_l 0.13
set latch_in_wn 0.70
set latch_in_wp 0.15
set latch_cross_wn 0.70
set latch_cross_wp 0.15
set latch_foot_w 0.50
set latch_foot_inputs_w 0.30
set latch_grant_lp 0.26
set latch_logic_wn 0.15
set latch_logic_wp 0.15
