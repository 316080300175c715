# the two drains of pair.spice as an interlocked pair
kind = "dice"

[[pair]]
nodes = ["a", "b"]
interlocked = true
