set jog_gap 0.195
