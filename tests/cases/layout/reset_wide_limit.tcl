set latch_reset_w 0.30
