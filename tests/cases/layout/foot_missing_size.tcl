set foot {MF F KB VSS latch_foot_long_w latch_l}
