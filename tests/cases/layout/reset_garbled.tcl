set foot_reset {MFR FX KB VSS latch_logic_wn}
