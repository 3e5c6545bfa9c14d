set latch_foot_w 0.295
