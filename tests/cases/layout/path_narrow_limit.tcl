set latch_foot_inputs_w 0.30
set latch_grant_lp 0.26
