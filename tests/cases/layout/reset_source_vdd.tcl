set foot_reset {MFR FX KB VDD latch_logic_wn latch_l}
