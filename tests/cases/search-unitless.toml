# Test case for tests/test_char.py: a length without its unit.
[search]
l_pair = ["1 um", "2"]
