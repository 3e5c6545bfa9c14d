set gate_gap 0.40
