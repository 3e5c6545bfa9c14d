set trim_n 16
set unit_w wide
set unit_l 0.26
