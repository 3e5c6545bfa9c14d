# tdc16 device sizes in um
# A starting point chosen from runs/unit.md (k2_l020): converted-edge devices
# twice the earlier starting sizes, narrow restoring devices and a unit of
# 0.30 x 0.20 um on the inner node. It is not the output of the sizing tool,
# and trim_n and skew_units are not sized. The latch is the arbiter with its
# capture stage of runs/latch-share.md.

set trim_n 16
set skew_units 0
set unit_w 0.30
set unit_l 0.20

set element_l 0.13
set clock_wn1 1.00
set clock_wp1 0.50
set clock_wn2 0.20
set clock_wp2 1.60
set data_wn1 1.00
set data_wp1 0.50
set data_wn2 0.20
set data_wp2 1.60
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
