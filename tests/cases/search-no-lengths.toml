# Test case for tests/test_char.py: a [search] section without an l_* list.
[search]
gm_id_pair = ["10 /V", "20 /V"]
