# Hand sizing of the OTA (v0)

The first sizes of the OTA came from the arithmetic below, with the lecture equations. The
sizer (bowgm size, architecture 5.3) now writes designs/ota/ota.sizing.json; it follows the
same steps, and with the choices of designs/ota/spec.toml it returns the same transistors, a
25.735 um Cc, a 1.085 um Rz (Rz = (1 + CL/Cc)/gm5 in place of section 5's 1.3 um) and a
31.305 um RB (its predicted I6 = 5.0 uA at tt): the sizing file as `make size` wrote it in
commit b15517d, which every signoff run holds equal to a fresh sizing ([[rebuilt]]). This
page stays as the hand arithmetic that the sizer's procedure follows; the operating-point
figures of sections 5 and 6 and the table of section 8 are those of the hand sizes, from the
runs that section 8 names. Limits are the
specification's (signoff/ota.limits.toml): gain >= 60 dB, UGF >= 5 MHz, PM >= 55 deg,
slew >= 3 V/us each edge, enable-to-settle <= 2 us, idd <= 100 uA, all with 2 pF on the
output, at tt 1.8 V 27 C, ss_hot 1.62 V 125 C and ff_cold 1.98 V -40 C.

Device names are those of architecture 2.2: M1/M2 pair (M1 gate inn, diode side), M3/M4
mirror load, M5 second stage, M6 bias diode, M7 tail, M8 second-stage sink, Cc and Rz the
compensation, RB the bias resistor, MENS/MENP/MENN the enable switch and inverter,
MPDB/MPDN/MPDO the power-down pulls. The lectures' second-stage gm (gm2 in *Operational
Amplifier*, section III) is gm5 here.

## 1. Flavours (One- and Two-Transistor Amplifiers, differential input stage: CMIR)

CMIR = [VDSsat7 + VGS1, VDD - VSG3 + Vtn1]. With pfet_01v8 loads |Vt| is near 1 V and the
top bound misses vhi = 1.1 V at ss_hot (design review DR-8), so M3, M4 and M5 are
pfet_01v8_lvt (M5 the same flavour and L as M4, as the offset ratio needs). The bottom bound
must hold vlo = 0.7 V with the output following: the pair is nfet_01v8_lvt in weak to
moderate inversion, so that VGS1 stays near 0.55 V, and M7 runs at a low Veff.

## 2. Currents and Cc (Operational Amplifier, sections III and IV)

- Cc = cap_mim_m3_1, 26 x 26 um: at the kit's 2 fF/um2 and its 0.15 um edge term,
  Cc = 2e-15 x 26.15^2 = 1.37 pF at tt (+-11.5% at the cap corners).
- Slew of the first stage I7/Cc >= 3 V/us needs I7 >= 4.1 uA; I7 = 10 uA gives 7.3 V/us at
  tt, leaving room for the lower bias current at ss_hot and Cc +11.5%.
- Output edge I8/(CL + Cc): I8 = 40 uA gives 12 V/us.
- I6 = 5 uA in the reference; mirror ratios M7 = 2 x M6, M8 = 8 x M6 (same L and finger
  width).
- idd = I6 + I7 + I8 = 55 uA at tt; the reference current follows (VDD - VGS6)/RB, which is
  about 30% higher at ff_cold (1.98 V), still under 100 uA.

## 3. Input pair from the unity-gain frequency (Operational Amplifier, section III)

UGF = gm1/(2 pi Cc). For 5 MHz at ss_hot with the bias current about 22% lower there, aim at
12 MHz at tt: gm1 = 2 pi x 12 MHz x 1.37 pF = 103 uS at ID1 = 5 uA, gm1/ID1 = 21 /V, weak
to moderate inversion: M1, M2 = nfet_01v8_lvt, W = 20 um (4 fingers of 5 um), L = 2 um
(long for gain, One- and Two-Transistor Amplifiers, differential input stage: low Veff and
large length for large gain).

## 4. Second stage and the zero-offset ratio (Operational Amplifier, section II)

(W/L)5/(W/L)4 = 2 (W/L)8/(W/L)7. M7 = 16/2, M8 = 64/2 give 2 x 4 = 8; M4 = 6/1.5 and
M5 = 48/1.5 give 32/4 = 8. M3 = M4 = 6/1.5 (2 fingers of 3 um), M5 16 fingers of 3 um.
M6 = 8/2, M7 = 16/2, M8 = 64/2 (fingers of 4 um), nfet_01v8.

## 5. Phase margin: P2, the zero and Rz (Operational Amplifier, section III)

With gm5 = 330 uS at I8 = 42 uA (tt operating point), P2 ~ gm5/C2 = 26 MHz, about 2.2 times
the UGF, and the right-half-plane zero gm5/Cc = 38 MHz, only 3.2 times the UGF: its lag
alone takes about 17 degrees. The lecture notes that the zero lies near the unity-gain
frequency for MOS and must be cancelled (section III, zero cancellation); the cancellation
used here is a resistor in series with Cc (a textbook form beyond the lecture's text): the
zero moves to 1/(Cc (1/gm5 - Rz)), into the left half plane once Rz > 1/gm5 = 3.0 kOhm.
Rz = res_xhigh_po_0p35, L = 1.3 um: 2000 Ohm/sq x 1.24 um / 0.27 um + two heads = 9.4 kOhm,
which puts the zero at -18 MHz, where it adds phase near the UGF. Rz sits between n1 and the
top plate (node nz); the bottom plate (met3) is on out.

## 6. Gain (One- and Two-Transistor Amplifiers: differential stage gain, common source)

A = gm1/(gds2 + gds4) x gm5/(gds5 + gds8). At the tt operating point (gds from the op bench):
102/(0.84 + 0.37) x 331/(2.49 + 3.38) = 85 x 56 = 4760, 73.6 dB.

## 7. Bias reference and power-down (architecture 2.3)

RB = res_xhigh_po_0p35, L = 30 um: 2000 Ohm/sq x 29.9 um / 0.27 um + heads = 221 kOhm;
I6 = (1.8 V - 0.66 V)/221 kOhm = 5.2 uA. MENS (pfet_01v8 2/0.15) connects RB to vdd while
en = 1. While en = 0: MPDB pulls nb (gates of M6, M7, M8) to vss, MPDN pulls n1 to vdd (M5
off), MPDO pulls out to vss; MENP/MENN make enb. All of these are minimum-length switches.

## 8. What the schematic gave

Runs: `make netlist`, then `signoff sim signoff/ota.toml BENCH --schematic --corner NAME`
(benches loop and supply at each corner, op at tt), on commit c06c7ca, whose
designs/ota/ota.sizing.json holds the hand sizes of this page (schematic build/ota/ota.spice
from that file). Run again on a clean export of that commit (`git archive c06c7ca`) with
signoff 1.6c, they print these figures to the digits shown; op at tt printed gm1_us = 102.16,
gm5_us = 330.58, cc_pf = 1.3676, i6_ua = 5.1556, i7_ua = 10.012, i8_ua = 42.113, gds2_us =
0.84302, gds4_us = 0.36542, gds5_us = 2.4891 and gds8_us = 3.3811, the figures of sections 5
and 6 and of the hand column.

| figure | tt | ss_hot | ff_cold | hand (tt) |
|---|---|---|---|---|
| loop.gain_db | 73.5 | 72.3 | 73.6 | 73.6 |
| loop.ugf_mhz | 11.9 | 6.9 | 19.9 | 11.9 (gm1/(2 pi Cc) at the op point) |
| loop.pm_deg | 75.8 | 78.5 | 69.1 | |
| supply.idd_ua | 57.3 | 44.7 | 75.0 | 57.3 (I6 + I7 + I8 = 5.2 + 10.0 + 42.1) |
| supply.ipd_na | 0.60 | 14.9 | 0.13 | |

The figures after extraction are the ones that sign off: the OTA's datasheet, section
"Specification and the signed-off figures", which names the run that made them.
