# Sizer study case infeasible-slew-5pf-10vus-10ua (make sizer-study; bowgm/sizer_study.py).
# No OTA of this block's form can meet it: 10 V/us into 5 pF under 10 uA.
# On a falling edge the class-A output stage (architecture 2) discharges the load through
# M8's bias current alone, M5 being cut off, so CL dV/dt <= I8 < idd: the falling slew is
# at most 10 uA / 5 pF = 2 V/us, a fifth of the limit, whatever the sizes (Operational
# Amplifier, section IV: slew rate). The sizer must refuse it.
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
min = 1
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
max = 5
unit = "us"
cell = "ota"

[[spec]]
name = "supply_current"
figure = "supply.idd_ua"
max = 10
unit = "uA"
cell = "ota"
