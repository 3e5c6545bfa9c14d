set latch_long_l 1.40
