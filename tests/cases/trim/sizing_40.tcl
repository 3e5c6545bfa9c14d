set trim_n 40
set skew_units 5
