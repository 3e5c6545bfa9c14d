set ports_left {C K}
