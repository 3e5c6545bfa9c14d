set foot {MF G1 KB VSS latch_foot_w latch_l}
