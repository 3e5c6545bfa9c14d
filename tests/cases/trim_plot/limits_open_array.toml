[[corner]]
name = "tt"

[[spec]]
corners = ["tt",
