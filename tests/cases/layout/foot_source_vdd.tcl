set foot {MF F KB VDD latch_foot_w latch_l}
