set latch_foot_inputs_w 0.295
set latch_grant_lp 0.26
