set foot_reset {MFR FX KB VSS latch_reset_w latch_l}
