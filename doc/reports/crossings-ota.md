# ota at the crossings

Made by `make crossings-ota` on commit c8a8cb8, with no uncommitted changes outside the generated reports of doc/.

Every row of signoff/ota.limits.toml without mismatch samples, judged by `signoff sim signoff/crossings/ota.toml` on the extracted layout at the crossings below. The words met and missed are signoff's. Misses stand on signoff/pending as crossings:ota:ROW:CORNER.

| corner | conditions |
|---|---|
| ss_cold | ss, 1.62 V, -40 C, R and C nominal |
| ff_hot | ff, 1.62 V, 125 C, R and C nominal |
| ss_rc_low_hot | ss, 1.62 V, 125 C, R and C low |
| ff_rc_high_cold | ff, 1.98 V, -40 C, R and C high |
| ss_cold_rc_high | ss, 1.62 V, -40 C, R and C high |

| corner | row | signoff's word |
|---|---|---|
| ss_cold | dc_gain | met: 68.6371 dB (at least 60) at ss_cold |
| ss_cold | unity_gain_freq | met: 9.66838 MHz (at least 5) at ss_cold |
| ss_cold | phase_margin | met: 70.3835 deg (at least 55) at ss_cold |
| ss_cold | slew_rate | met: 3.94238 V/us (at least 3) at ss_cold; 2 values from 3.9424 to 4.4241 |
| ss_cold | enable_settle | met: 0.544 us (at most 2) at ss_cold |
| ss_cold | supply_current | met: 37.3056 uA (at most 100) at ss_cold |
| ss_cold | powerdown_current | met: 0.113262 nA (at most 100) at ss_cold |
| ss_cold | cmrr | met: 77.6138 dB (at least 70) at ss_cold |
| ss_cold | psrr | met: 71.4728 dB (at least 60) at ss_cold |
| ss_cold | input_noise | met: 19.8792 nV/rtHz (at most 50) at ss_cold |
| ff_hot | dc_gain | met: 61.9041 dB (at least 60) at ff_hot |
| ff_hot | unity_gain_freq | met: 7.29536 MHz (at least 5) at ff_hot |
| ff_hot | phase_margin | met: 64.9551 deg (at least 55) at ff_hot |
| ff_hot | slew_rate | met: 4.07318 V/us (at least 3) at ff_hot; 2 values from 4.0732 to 4.881 |
| ff_hot | enable_settle | met: 0.392 us (at most 2) at ff_hot |
| ff_hot | supply_current | met: 42.7153 uA (at most 100) at ff_hot |
| ff_hot | powerdown_current | missed: 821.833 nA (at most 100) at ff_hot |
| ff_hot | cmrr | met: 70.8311 dB (at least 70) at ff_hot |
| ff_hot | psrr | met: 71.6909 dB (at least 60) at ff_hot |
| ff_hot | input_noise | met: 29.5476 nV/rtHz (at most 50) at ff_hot |
| ss_rc_low_hot | dc_gain | met: 68.1266 dB (at least 60) at ss_rc_low_hot |
| ss_rc_low_hot | unity_gain_freq | met: 9.11293 MHz (at least 5) at ss_rc_low_hot |
| ss_rc_low_hot | phase_margin | met: 59.2993 deg (at least 55) at ss_rc_low_hot |
| ss_rc_low_hot | slew_rate | met: 5.40455 V/us (at least 3) at ss_rc_low_hot; 2 values from 5.4046 to 6.0426 |
| ss_rc_low_hot | enable_settle | met: 0.376 us (at most 2) at ss_rc_low_hot |
| ss_rc_low_hot | supply_current | met: 47.7398 uA (at most 100) at ss_rc_low_hot |
| ss_rc_low_hot | powerdown_current | met: 43.028 nA (at most 100) at ss_rc_low_hot |
| ss_rc_low_hot | cmrr | met: 76.3077 dB (at least 70) at ss_rc_low_hot |
| ss_rc_low_hot | psrr | met: 74.8216 dB (at least 60) at ss_rc_low_hot |
| ss_rc_low_hot | input_noise | met: 28.7975 nV/rtHz (at most 50) at ss_rc_low_hot |
| ff_rc_high_cold | dc_gain | met: 69.5939 dB (at least 60) at ff_rc_high_cold |
| ff_rc_high_cold | unity_gain_freq | met: 11.8512 MHz (at least 5) at ff_rc_high_cold |
| ff_rc_high_cold | phase_margin | met: 80.3714 deg (at least 55) at ff_rc_high_cold |
| ff_rc_high_cold | slew_rate | met: 4.47344 V/us (at least 3) at ff_rc_high_cold; 2 values from 4.4734 to 4.9197 |
| ff_rc_high_cold | enable_settle | met: 0.43 us (at most 2) at ff_rc_high_cold |
| ff_rc_high_cold | supply_current | met: 46.1493 uA (at most 100) at ff_rc_high_cold |
| ff_rc_high_cold | powerdown_current | met: 0.301095 nA (at most 100) at ff_rc_high_cold |
| ff_rc_high_cold | cmrr | met: 76.8588 dB (at least 70) at ff_rc_high_cold |
| ff_rc_high_cold | psrr | met: 74.2309 dB (at least 60) at ff_rc_high_cold |
| ff_rc_high_cold | input_noise | met: 17.7195 nV/rtHz (at most 50) at ff_rc_high_cold |
| ss_cold_rc_high | dc_gain | met: 68.4459 dB (at least 60) at ss_cold_rc_high |
| ss_cold_rc_high | unity_gain_freq | met: 7.92109 MHz (at least 5) at ss_cold_rc_high |
| ss_cold_rc_high | phase_margin | met: 75.5971 deg (at least 55) at ss_cold_rc_high |
| ss_cold_rc_high | slew_rate | met: 3.13808 V/us (at least 3) at ss_cold_rc_high; 2 values from 3.1381 to 3.5011 |
| ss_cold_rc_high | enable_settle | met: 0.654 us (at most 2) at ss_cold_rc_high |
| ss_cold_rc_high | supply_current | met: 32.7321 uA (at most 100) at ss_cold_rc_high |
| ss_cold_rc_high | powerdown_current | met: 0.113262 nA (at most 100) at ss_cold_rc_high |
| ss_cold_rc_high | cmrr | met: 77.5899 dB (at least 70) at ss_cold_rc_high |
| ss_cold_rc_high | psrr | met: 70.9538 dB (at least 60) at ss_cold_rc_high |
| ss_cold_rc_high | input_noise | met: 20.9397 nV/rtHz (at most 50) at ss_cold_rc_high |

The benches' figures, as signoff printed them:

```
loop ss_cold: ugf_hz=9.6684e+06, ph_ugf_deg=-109.62, gain_db=68.637, ugf_mhz=9.6684, pm_deg=70.383
step ss_cold: t20_rise_s=1.0155e-06, t80_rise_s=1.0697e-06, t80_fall_s=5.0283e-06, t20_fall_s=5.0892e-06, vmax_v=1.1019, slew_vus=3.9424..4.4241, slew_rise_vus=4.4241, slew_fall_vus=3.9424, overshoot_pct=0.48025
enable ss_cold: settle_us=0.544, final_v=0.89992, reached=1, final_ok=1, settle_held_us=0
supply ss_cold: idd_ua=37.306, ipd_na=0.11326
cmrr ss_cold: cmrr_db=77.614, adm_db=68.638
psrr ss_cold: psrr_db=71.473, avdd_db=-3.1303
noise ss_cold: vn_nv=19.879
loop ff_hot: ugf_hz=7.2954e+06, ph_ugf_deg=-115.04, gain_db=61.904, ugf_mhz=7.2954, pm_deg=64.955
step ff_hot: t20_rise_s=1.018e-06, t80_rise_s=1.0671e-06, t80_fall_s=5.0309e-06, t20_fall_s=5.0899e-06, vmax_v=1.1059, slew_vus=4.0732..4.881, slew_rise_vus=4.881, slew_fall_vus=4.0732, overshoot_pct=1.4788
enable ff_hot: settle_us=0.392, final_v=0.90021, reached=1, final_ok=1, settle_held_us=0
supply ff_hot: idd_ua=42.715, ipd_na=821.83
cmrr ff_hot: cmrr_db=70.831, adm_db=61.907
psrr ff_hot: psrr_db=71.691, avdd_db=-9.8892
noise ff_hot: vn_nv=29.548
loop ss_rc_low_hot: ugf_hz=9.1129e+06, ph_ugf_deg=-120.7, gain_db=68.127, ugf_mhz=9.1129, pm_deg=59.299
step ss_rc_low_hot: t20_rise_s=1.0145e-06, t80_rise_s=1.0542e-06, t80_fall_s=5.0258e-06, t20_fall_s=5.0702e-06, vmax_v=1.1134, slew_vus=5.4046..6.0426, slew_rise_vus=6.0426, slew_fall_vus=5.4046, overshoot_pct=3.3527
enable ss_rc_low_hot: settle_us=0.376, final_v=0.9, reached=1, final_ok=1, settle_held_us=0
supply ss_rc_low_hot: idd_ua=47.74, ipd_na=43.028
cmrr ss_rc_low_hot: cmrr_db=76.308, adm_db=68.128
psrr ss_rc_low_hot: psrr_db=74.822, avdd_db=-6.9554
noise ss_rc_low_hot: vn_nv=28.797
loop ff_rc_high_cold: ugf_hz=1.1851e+07, ph_ugf_deg=-99.629, gain_db=69.594, ugf_mhz=11.851, pm_deg=80.371
step ff_rc_high_cold: t20_rise_s=1.0114e-06, t80_rise_s=1.0602e-06, t80_fall_s=5.0224e-06, t20_fall_s=5.0761e-06, vmax_v=1.1, slew_vus=4.4734..4.9197, slew_rise_vus=4.9197, slew_fall_vus=4.4734, overshoot_pct=0.0025
enable ff_rc_high_cold: settle_us=0.43, final_v=0.90004, reached=1, final_ok=1, settle_held_us=0
supply ff_rc_high_cold: idd_ua=46.149, ipd_na=0.3011
cmrr ff_rc_high_cold: cmrr_db=76.859, adm_db=69.595
psrr ff_rc_high_cold: psrr_db=74.231, avdd_db=-4.943
noise ff_rc_high_cold: vn_nv=17.72
loop ss_cold_rc_high: ugf_hz=7.9211e+06, ph_ugf_deg=-104.4, gain_db=68.446, ugf_mhz=7.9211, pm_deg=75.597
step ss_cold_rc_high: t20_rise_s=1.0186e-06, t80_rise_s=1.0872e-06, t80_fall_s=5.0331e-06, t20_fall_s=5.1096e-06, vmax_v=1.1, slew_vus=3.1381..3.5011, slew_rise_vus=3.5011, slew_fall_vus=3.1381, overshoot_pct=0.00425
enable ss_cold_rc_high: settle_us=0.654, final_v=0.89992, reached=1, final_ok=1, settle_held_us=0
supply ss_cold_rc_high: idd_ua=32.732, ipd_na=0.11326
cmrr ss_cold_rc_high: cmrr_db=77.59, adm_db=68.447
psrr ss_cold_rc_high: psrr_db=70.954, avdd_db=-2.9464
noise ss_cold_rc_high: vn_nv=20.94
```
