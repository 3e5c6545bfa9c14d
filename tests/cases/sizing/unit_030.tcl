set trim_n 16
set unit_w 0.30
set unit_l 0.26
