set foot_reset {MFR FX KB VSS latch_reset_long_w latch_l}
