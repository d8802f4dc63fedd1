# Sizer study case infeasible-ugf-5pf-20mhz-10ua (make sizer-study; bowgm/sizer_study.py).
# No OTA of this block's form can meet it: 20 MHz into 5 pF under 10 uA.
# The output stage drives the load with its second pole p2 = gm5/CL; for a 55 deg phase
# margin the two-pole model (Operational Amplifier, section III) needs p2 >= tan(55 deg) UGF,
# so gm5 >= 2 pi 20 MHz 5 pF 1.43 = 0.90 mS; with p2 only at the UGF (45 deg) still 0.63 mS.
# No MOSFET gives more than gm/ID = 1/(n UT) < 1/UT (the weak-inversion bound; 39 /V at
# 27 C, 29 /V at 125 C), so M5 alone needs at least 16 uA at tt and 22 uA at ss_hot (23 and
# 31 uA for 55 deg): 1.6 to 3 times the whole supply limit. Rz's zero cancels p2 at one
# point only, as Rz (a resistor) and gm5 (a transistor) move apart over the corners.
# The sizer must refuse it.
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
min = 1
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
max = 10
unit = "uA"
cell = "ota"
