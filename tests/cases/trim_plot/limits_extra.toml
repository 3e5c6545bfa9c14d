[[corner]]
name = "tt"

[[corner]]
name = "slow"

[[corner]]
name = "fast"
