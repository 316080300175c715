# A limits file that names a kit that is not on this machine, for tests/test_characterize.py.
kind = "cells"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
