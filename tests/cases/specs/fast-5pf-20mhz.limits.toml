# Sizer study case fast-5pf-20mhz (make sizer-study; bowgm/sizer_study.py).
# The heaviest load at the highest speed: 20 MHz and 10 V/us into 5 pF, 400 uA at most.
#
# A limits file of the locked form (the structure of signoff/ota.limits.toml): the same
# three corners, the same params except the load, and the six binding rows with this case's
# limits. Operating conditions at every corner: load 5 pF, input common mode 0.9 V,
# follower step between 0.7 V and 1.1 V.
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {cload = 5e-12, vcm = 0.9, vlo = 0.7, vhi = 1.1}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"
params = {cload = 5e-12, vcm = 0.9, vlo = 0.7, vhi = 1.1}

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"
params = {cload = 5e-12, vcm = 0.9, vlo = 0.7, vhi = 1.1}

# ---- binding rows -------------------------------------------------------

[[spec]]
name = "dc_gain"
figure = "loop.gain_db"
min = 60
unit = "dB"
cell = "ota"

[[spec]]
name = "unity_gain_freq"
figure = "loop.ugf_mhz"
min = 20
unit = "MHz"
cell = "ota"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 55
unit = "deg"
cell = "ota"

[[spec]]
name = "slew_rate"
figure = "step.slew_vus"
min = 10
unit = "V/us"
cell = "ota"

[[spec]]
name = "enable_settle"
figure = "enable.settle_us"
max = 2
unit = "us"
cell = "ota"

[[spec]]
name = "supply_current"
figure = "supply.idd_ua"
max = 400
unit = "uA"
cell = "ota"
