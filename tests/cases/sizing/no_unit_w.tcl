set trim_n 16
set unit_l 0.26
