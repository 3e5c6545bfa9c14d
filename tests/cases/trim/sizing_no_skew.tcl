set trim_n 3
