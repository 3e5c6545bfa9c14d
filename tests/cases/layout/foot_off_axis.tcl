set foot {MF A KB VSS latch_foot_w latch_l}
