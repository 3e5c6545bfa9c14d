set jog_gap 0.41
