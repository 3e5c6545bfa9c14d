set foot {MF F FG VSS latch_foot_w latch_l}
