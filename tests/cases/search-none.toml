# Test case for tests/test_char.py: a spec file without a [search] section.
[margins]
cmir = "50 mV"
