kind = "dice"
[[pair]
nodes = ["a", "b"
