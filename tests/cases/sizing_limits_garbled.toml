# garbled limits
[[corner]
name = "tt"
