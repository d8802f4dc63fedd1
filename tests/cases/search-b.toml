# Test case for tests/test_char.py: a second spec file's [search], one length shared with
# search-a.toml (1 um) and one of its own (3 um), out of order.
[search]
l_tail = ["3 um", "1 um"]
