set gate_gap 0.41
