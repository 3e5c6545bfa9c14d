set trim_n 0
set skew_units 0
