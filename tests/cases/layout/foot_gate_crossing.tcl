set foot {MF F QN VSS latch_foot_w latch_l}
