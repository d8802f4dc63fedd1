# Test case for tests/test_size.py: a cut sizer spec.
# Sizer input of the OTA (bowgm size): design margins over the specification's limits and the
# designer's choices. Limits, load and corners are read from signoff/ota.limits.toml, never
# repeated here. Every number carries its unit: a value without one is an error.

[margins]
# The worst corner must reach each limit with this much to spare, on the equations'
# predictions (extraction and the equa
[choices
