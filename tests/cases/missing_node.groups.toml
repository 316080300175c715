# z is not a net of pair.spice
kind = "dice"

[[pair]]
nodes = ["a", "z"]
interlocked = true
