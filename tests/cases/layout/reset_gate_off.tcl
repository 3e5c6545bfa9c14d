set foot_reset {MFR FX K VSS latch_logic_wn latch_l}
