set ports_right {D Q}
