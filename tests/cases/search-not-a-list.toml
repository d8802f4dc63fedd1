# Test case for tests/test_char.py: a length list written as one string.
[search]
l_pair = "2 um"
