set jog_gap 0.19
