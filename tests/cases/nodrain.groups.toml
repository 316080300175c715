# G1 only reaches a gate, so it has no drain diffusion
kind = "dice"

[[pair]]
nodes = ["a", "G1"]
interlocked = true
