# A limits file whose kit is not on this machine (the made-up name nokit), for tests/test_char.py.
kind = "analog"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
