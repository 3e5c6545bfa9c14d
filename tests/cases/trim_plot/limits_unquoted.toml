[[corner]]
name = "tt"

[[corner]]
name = slow
