set jog_gap 0.405
