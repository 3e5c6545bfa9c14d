# Views

LEF abstracts, the Verilog model with the trim-code interface and the datasheet are kept here once tdc16 is laid out. None is generated yet.
