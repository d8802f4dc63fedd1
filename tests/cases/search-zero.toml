# Test case for tests/test_char.py: a length of zero.
[search]
l_load = ["0 um"]
