# Test case for tests/test_char.py: an empty [search] section, as in a block with no devices
# of its own to search (the integrator, adc8): it adds no length.
[search]
