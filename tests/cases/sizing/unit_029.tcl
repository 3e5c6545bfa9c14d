set trim_n 16
set unit_w 0.29
set unit_l 0.26
