set trim_n 3
set skew_units -1
