set foot_reset {MFR F KB VSS latch_logic_wn latch_l}
