kind = "analog"

[[spec]]
name = "trim_step_min"
