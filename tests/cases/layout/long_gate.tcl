set latch_long_l 0.72
