# Test case for tests/test_char.py: a [search] section with two length lists and a list that
# is not a length (make char reads only the l_* lists).
[search]
l_pair = ["1 um", "2 um"]
l_load = ["2 um"]
gm_id_pair = ["10 /V", "20 /V"]
