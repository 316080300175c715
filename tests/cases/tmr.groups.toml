# the copies of tmr.spice, with copy a's and copy b's nodes also named as a pair
kind = "tmr"

[[pair]]
nodes = ["xa.m", "xb.m"]
states = ["01"]

[copies]
a = ["xa."]
b = ["xb."]
c = ["xc."]
nodes = ["m"]
inputs = ["GA"]
