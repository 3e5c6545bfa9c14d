set latch_cross_wn 0.725
