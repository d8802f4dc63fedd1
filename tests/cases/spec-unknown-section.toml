# Test case for tests/test_size.py: the sizer's spec with its [search] section misspelled [serach].
# Sizer input of the OTA (bowgm size): design margins over the specification's limits and the
# designer's choices. Limits, load and corners are read from signoff/ota.limits.toml, never
# repeated here. Every number carries its unit: a value without one is an error.

[margins]
# The worst corner must reach each limit with this much to spare, on the equations'
# predictions (extraction and the equations' own error take part of it). The UGF's is 40%:
# with 30%, the proof found gm1/Cc 7 to 11% above the schematic's UGF and the signed-off run
# lost another 6% to extraction, leaving 5.7 MHz at ss_hot.
unity_gain_freq = "40 %"
slew_rate = "30 %"
phase_margin = "10 deg"
dc_gain = "6 dB"
supply_current = "15 %"
cmir = "50 mV"

[choices]
# Flavours (architecture 2.2, design review DR-8): lvt loads for the top of the CMIR, an lvt
# pair in weak to moderate inversion for its bottom.
pair = "nfet_01v8_lvt"
load = "pfet_01v8_lvt"
mirror = "nfet_01v8"
l_pair = "2 um"
l_load = "1.5 um"
l_mirror = "2 um"
# gm/ID of the pair (UGF per current), of M5 (P2 per current) and of the mirrors (M7's
# VDSsat at the bottom of the CMIR).
gm_id_pair = "20 /V"
gm_id_out = "8 /V"
gm_id_mirror = "16 /V"
# Current ratios: I8 = 4 I7 (P2 against GBW), I7 = 2 I6 (reference current).
i8_over_i7 = "4 x"
i7_over_i6 = "2 x"
# Finger widths the layout draws; the pair's fingers come in fours (ABBA over BAAB).
finger_pair = "5 um"
finger_load = "3 um"
finger_mirror = "4 um"
pair_fingers_multiple = "4 x"
# Rz in series with Cc cancels P2 with its left-half-plane zero: Rz = (1 + CL/Cc)/gm5 at tt.
rz_cancels_p2 = "1 x"

[serach]
# The lengths the sizer's search may take, per group (architecture 12.5). make char
# characterises the union of every l_* list here (and in later blocks' spec files), so a
# length another block adds cannot move the OTA's sizing. The sizer ignores this section for
# now: [choices] above still fixes each length.
l_pair = ["1 um", "1.5 um", "2 um", "3 um", "4 um"]
l_load = ["1 um", "1.5 um", "2 um", "3 um", "4 um"]
l_mirror = ["1 um", "1.5 um", "2 um", "3 um", "4 um"]

[switches]
# Enable switch, inverter and power-down pulls (architecture 2.3): minimum-length devices.
MENS = "pfet_01v8 2 um / 0.15 um"
MENP = "pfet_01v8 1 um / 0.15 um"
MENN = "nfet_01v8 0.5 um / 0.15 um"
MPDB = "nfet_01v8 0.5 um / 0.15 um"
MPDN = "pfet_01v8 0.5 um / 0.15 um"
MPDO = "nfet_01v8 0.5 um / 0.15 um"

# Study corners (architecture 2.4, design review DR-8): the crossings of supply and temperature
# that the specification does not name. make char makes their tables; the sizer prints both
# CMIR bounds there and judges nothing. Resistors and capacitors stay nominal.
[[study]]
name = "ss_cold"
process = "ss"
vdd = "1.62 V"
temp = "-40 C"

[[study]]
name = "ff_hot"
process = "ff"
vdd = "1.62 V"
temp = "125 C"
