# adc8 at the crossings

Made by `make crossings-adc8` on commit c8a8cb8, with no uncommitted changes outside the generated reports of doc/.

Every row of signoff/adc8.limits.toml without mismatch samples, judged by `signoff sim signoff/crossings/adc8.toml` on the extracted layout at the crossings below. The words met and missed are signoff's. Misses stand on signoff/pending as crossings:adc8:ROW:CORNER.

| corner | conditions |
|---|---|
| ss_cold | ss, 1.62 V, -40 C, R and C nominal |
| ff_hot | ff, 1.62 V, 125 C, R and C nominal |
| ss_rc_low_hot | ss, 1.62 V, 125 C, R and C low |
| ff_rc_high_cold | ff, 1.98 V, -40 C, R and C high |
| ss_cold_rc_high | ss, 1.62 V, -40 C, R and C high |
| ss_cold_1v98_rc_high | ss, 1.98 V, -40 C, R and C high |
| ss_cold_1v98_rc_low | ss, 1.98 V, -40 C, R and C low |

| corner | row | signoff's word |
|---|---|---|
| ss_cold | inl | met: 0.07980904 LSB (at most 0.5) at ss_cold |
| ss_cold | dnl | met: 0.004404751 LSB (at most 0.25) at ss_cold |
| ss_cold | span_covered | met: 187 code (at most 250) at ss_cold |
| ss_cold | lsb | met: 2.272727 mV (at most 3.2) at ss_cold |
| ss_cold | conversion_time | met: 4.76 us (at most 8) at ss_cold |
| ss_cold | energy | met: 0.3494994 nJ (at most 1) at ss_cold |
| ss_cold | powerdown_current | met: 0.156284 nA (at most 200) at ss_cold |
| ff_hot | inl | met: 0.04242996 LSB (at most 0.5) at ff_hot |
| ff_hot | dnl | met: 0.006782724 LSB (at most 0.25) at ff_hot |
| ff_hot | span_covered | met: 187 code (at most 250) at ff_hot |
| ff_hot | lsb | met: 2.272727 mV (at most 3.2) at ff_hot |
| ff_hot | conversion_time | met: 4.76 us (at most 8) at ff_hot |
| ff_hot | energy | met: 0.4155481 nJ (at most 1) at ff_hot |
| ff_hot | powerdown_current | missed: 998.816 nA (at most 200) at ff_hot |
| ss_rc_low_hot | inl | met: 0.0600729 LSB (at most 0.5) at ss_rc_low_hot |
| ss_rc_low_hot | dnl | met: 0.006130856 LSB (at most 0.25) at ss_rc_low_hot |
| ss_rc_low_hot | span_covered | met: 141 code (at most 250) at ss_rc_low_hot |
| ss_rc_low_hot | lsb | met: 3.007519 mV (at most 3.2) at ss_rc_low_hot |
| ss_rc_low_hot | conversion_time | met: 3.84 us (at most 8) at ss_rc_low_hot |
| ss_rc_low_hot | energy | met: 0.3687538 nJ (at most 1) at ss_rc_low_hot |
| ss_rc_low_hot | powerdown_current | met: 52.1807 nA (at most 200) at ss_rc_low_hot |
| ff_rc_high_cold | inl | met: 0.03853983 LSB (at most 0.5) at ff_rc_high_cold |
| ff_rc_high_cold | dnl | met: 0.00476517 LSB (at most 0.25) at ff_rc_high_cold |
| ff_rc_high_cold | span_covered | met: 240 code (at most 250) at ff_rc_high_cold |
| ff_rc_high_cold | lsb | met: 1.762115 mV (at most 3.2) at ff_rc_high_cold |
| ff_rc_high_cold | conversion_time | met: 5.82 us (at most 8) at ff_rc_high_cold |
| ff_rc_high_cold | energy | met: 0.660825 nJ (at most 1) at ff_rc_high_cold |
| ff_rc_high_cold | powerdown_current | met: 0.46722 nA (at most 200) at ff_rc_high_cold |
| ss_cold_rc_high | inl | met: 0.0780708 LSB (at most 0.5) at ss_cold_rc_high |
| ss_cold_rc_high | dnl | met: 0.003829378 LSB (at most 0.25) at ss_cold_rc_high |
| ss_cold_rc_high | span_covered | met: 241 code (at most 250) at ss_cold_rc_high |
| ss_cold_rc_high | lsb | met: 1.754386 mV (at most 3.2) at ss_cold_rc_high |
| ss_cold_rc_high | conversion_time | met: 5.84 us (at most 8) at ss_cold_rc_high |
| ss_cold_rc_high | energy | met: 0.3770268 nJ (at most 1) at ss_cold_rc_high |
| ss_cold_rc_high | powerdown_current | met: 0.156283 nA (at most 200) at ss_cold_rc_high |
| ss_cold_1v98_rc_high | inl | met: 0.07768912 LSB (at most 0.5) at ss_cold_1v98_rc_high |
| ss_cold_1v98_rc_high | dnl | met: 0.004437567 LSB (at most 0.25) at ss_cold_1v98_rc_high |
| ss_cold_1v98_rc_high | span_covered | met: 240 code (at most 250) at ss_cold_1v98_rc_high |
| ss_cold_1v98_rc_high | lsb | met: 1.762115 mV (at most 3.2) at ss_cold_1v98_rc_high |
| ss_cold_1v98_rc_high | conversion_time | met: 5.82 us (at most 8) at ss_cold_1v98_rc_high |
| ss_cold_1v98_rc_high | energy | met: 0.6352664 nJ (at most 1) at ss_cold_1v98_rc_high |
| ss_cold_1v98_rc_high | powerdown_current | met: 0.190242 nA (at most 200) at ss_cold_1v98_rc_high |
| ss_cold_1v98_rc_low | inl | met: 0.07804006 LSB (at most 0.5) at ss_cold_1v98_rc_low |
| ss_cold_1v98_rc_low | dnl | met: 0.003985968 LSB (at most 0.25) at ss_cold_1v98_rc_low |
| ss_cold_1v98_rc_low | span_covered | met: 140 code (at most 250) at ss_cold_1v98_rc_low |
| ss_cold_1v98_rc_low | lsb | met: 3.030303 mV (at most 3.2) at ss_cold_1v98_rc_low |
| ss_cold_1v98_rc_low | conversion_time | met: 3.82 us (at most 8) at ss_cold_1v98_rc_low |
| ss_cold_1v98_rc_low | energy | met: 0.5529015 nJ (at most 1) at ss_cold_1v98_rc_low |
| ss_cold_1v98_rc_low | powerdown_current | met: 0.190244 nA (at most 200) at ss_cold_1v98_rc_low |

The benches' figures, as signoff printed them:

```
linearity ss_cold: trip_1=1.2328e-06, trip_2=1.8485e-06, trip_3=2.4653e-06, trip_4=3.0823e-06, trip_5=3.6995e-06, trip_6=4.317e-06, trip_7=4.9351e-06, inl_lsb=0.079809, dnl_lsb=0.0044048, code_vhi=187, lsb_mv=2.2727, code_vlo=11, codes=175, lsb_line_mv=2.2689, inl_k=90, dnl_k=160, delay_ns=34.708..38.829
convert ss_cold: on_hi=1.115e-07, off_hi=4.8715e-06, held_hi=4.8715e-06, rstfall_hi=1.1115e-06, q_hi=-2.1574e-10, trip_hi=4.8568e-06, h7_v=1.296, h6_v=0, h5_v=1.296, h4_v=1.296, h3_v=1.296, h2_v=0, h1_v=1.296, h0_v=1.296, over_hi_v=0, under_hi_v=0, time_us=4.76, en_us=4.76, energy_nj=0.3495, code_hi=187, over_hi=0, under_hi=0, n_hi=187.34, on_mid=1.115e-07, off_mid=3.1115e-06, held_mid=3.1115e-06, rstfall_mid=1.1115e-06, q_mid=-1.2982e-10, trip_mid=3.0923e-06, m7_v=0 and 16 more
supply ss_cold: ipd_na=0.15628
linearity ff_hot: trip_1=1.2393e-06, trip_2=1.8564e-06, trip_3=2.4737e-06, trip_4=3.0912e-06, trip_5=3.7089e-06, trip_6=4.3266e-06, trip_7=4.9446e-06, inl_lsb=0.04243, dnl_lsb=0.0067827, code_vhi=187, lsb_mv=2.2727, code_vlo=11, codes=175, lsb_line_mv=2.2672, inl_k=94, dnl_k=160, delay_ns=34.177..37.52
convert ff_hot: on_hi=1.115e-07, off_hi=4.8715e-06, held_hi=4.8715e-06, rstfall_hi=1.1115e-06, q_hi=-2.5651e-10, trip_hi=4.8663e-06, h7_v=1.296, h6_v=0, h5_v=1.296, h4_v=1.296, h3_v=1.296, h2_v=0, h1_v=1.296, h0_v=1.296, over_hi_v=0, under_hi_v=0, time_us=4.76, en_us=4.76, energy_nj=0.41555, code_hi=187, over_hi=0, under_hi=0, n_hi=187.82, on_mid=1.115e-07, off_mid=3.1115e-06, held_mid=3.1115e-06, rstfall_mid=1.1115e-06, q_mid=-1.5748e-10, trip_mid=3.1012e-06, m7_v=0 and 16 more
supply ff_hot: ipd_na=998.82
linearity ss_rc_low_hot: trip_1=1.2134e-06, trip_2=1.6771e-06, trip_3=2.1413e-06, trip_4=2.6058e-06, trip_5=3.0704e-06, trip_6=3.5352e-06, trip_7=4.0007e-06, inl_lsb=0.060073, dnl_lsb=0.0061309, code_vhi=141, lsb_mv=3.0075, code_vlo=8, codes=132, lsb_line_mv=3.014, inl_k=71, dnl_k=121, delay_ns=33.837..36.436
convert ss_rc_low_hot: on_hi=1.115e-07, off_hi=3.9515e-06, held_hi=3.9515e-06, rstfall_hi=1.1115e-06, q_hi=-2.2763e-10, trip_hi=3.9441e-06, h7_v=1.296, h6_v=0, h5_v=0, h4_v=0, h3_v=1.296, h2_v=1.296, h1_v=0, h0_v=1.296, over_hi_v=0, under_hi_v=0, time_us=3.84, en_us=3.84, energy_nj=0.36875, code_hi=141, over_hi=0, under_hi=0, n_hi=141.71, on_mid=1.115e-07, off_mid=2.6315e-06, held_mid=2.6315e-06, rstfall_mid=1.1115e-06, q_mid=-1.4485e-10, trip_mid=2.6158e-06, m7_v=0 and 16 more
supply ss_rc_low_hot: ipd_na=52.181
linearity ff_rc_high_cold: trip_1=1.2577e-06, trip_2=2.0522e-06, trip_3=2.8471e-06, trip_4=3.6422e-06, trip_5=4.4374e-06, trip_6=5.2327e-06, trip_7=6.028e-06, inl_lsb=0.03854, dnl_lsb=0.0047652, code_vhi=240, lsb_mv=1.7621, code_vlo=13, codes=226, lsb_line_mv=1.761, inl_k=80, dnl_k=166, delay_ns=32.829..36.988
convert ff_rc_high_cold: on_hi=1.115e-07, off_hi=5.9315e-06, held_hi=5.9315e-06, rstfall_hi=1.1115e-06, q_hi=-3.3375e-10, trip_hi=5.9244e-06, h7_v=1.584, h6_v=1.584, h5_v=1.584, h4_v=1.584, h3_v=0, h2_v=0, h1_v=0, h0_v=0, over_hi_v=0, under_hi_v=0, time_us=5.82, en_us=5.82, energy_nj=0.66082, code_hi=240, over_hi=0, under_hi=0, n_hi=240.72, on_mid=1.115e-07, off_mid=3.6715e-06, held_mid=3.6715e-06, rstfall_mid=1.1115e-06, q_mid=-1.9768e-10, trip_mid=3.6522e-06, m7_v=0 and 16 more
supply ff_rc_high_cold: ipd_na=0.46722
linearity ss_cold_rc_high: trip_1=1.2663e-06, trip_2=2.0608e-06, trip_3=2.8563e-06, trip_4=3.652e-06, trip_5=4.448e-06, trip_6=5.2441e-06, trip_7=6.0409e-06, inl_lsb=0.078071, dnl_lsb=0.0038294, code_vhi=241, lsb_mv=1.7544, code_vlo=13, codes=227, lsb_line_mv=1.7594, inl_k=115, dnl_k=206, delay_ns=39.488..44.227
convert ss_cold_rc_high: on_hi=1.115e-07, off_hi=5.9515e-06, held_hi=5.9515e-06, rstfall_hi=1.1115e-06, q_hi=-2.3273e-10, trip_hi=5.937e-06, h7_v=1.296, h6_v=1.296, h5_v=1.296, h4_v=1.296, h3_v=0, h2_v=0, h1_v=0, h0_v=1.296, over_hi_v=0, under_hi_v=0, time_us=5.84, en_us=5.84, energy_nj=0.37703, code_hi=241, over_hi=0, under_hi=0, n_hi=241.35, on_mid=1.115e-07, off_mid=3.6715e-06, held_mid=3.6715e-06, rstfall_mid=1.1115e-06, q_mid=-1.35e-10, trip_mid=3.662e-06, m7_v=0 and 16 more
supply ss_cold_rc_high: ipd_na=0.15628
linearity ss_cold_1v98_rc_high: trip_1=1.2629e-06, trip_2=2.0563e-06, trip_3=2.851e-06, trip_4=3.6461e-06, trip_5=4.4414e-06, trip_6=5.2367e-06, trip_7=6.0322e-06, inl_lsb=0.077689, dnl_lsb=0.0044376, code_vhi=240, lsb_mv=1.7621, code_vlo=13, codes=226, lsb_line_mv=1.7613, inl_k=78, dnl_k=206, delay_ns=34.778..40.593
convert ss_cold_1v98_rc_high: on_hi=1.115e-07, off_hi=5.9315e-06, held_hi=5.9315e-06, rstfall_hi=1.1115e-06, q_hi=-3.2084e-10, trip_hi=5.9285e-06, h7_v=1.584, h6_v=1.584, h5_v=1.584, h4_v=1.584, h3_v=0, h2_v=0, h1_v=0, h0_v=0, over_hi_v=0, under_hi_v=0, time_us=5.82, en_us=5.82, energy_nj=0.63527, code_hi=240, over_hi=0, under_hi=0, n_hi=240.93, on_mid=1.115e-07, off_mid=3.6715e-06, held_mid=3.6715e-06, rstfall_mid=1.1115e-06, q_mid=-1.8904e-10, trip_mid=3.6561e-06, m7_v=0 and 16 more
supply ss_cold_1v98_rc_high: ipd_na=0.19024
linearity ss_cold_1v98_rc_low: trip_1=1.2026e-06, trip_2=1.6644e-06, trip_3=2.1277e-06, trip_4=2.5915e-06, trip_5=3.0553e-06, trip_6=3.5192e-06, trip_7=3.9832e-06, inl_lsb=0.07804, dnl_lsb=0.003986, code_vhi=140, lsb_mv=3.0303, code_vlo=8, codes=131, lsb_line_mv=3.0209, inl_k=46, dnl_k=9, delay_ns=26.184..31.192
convert ss_cold_1v98_rc_low: on_hi=1.115e-07, off_hi=3.9315e-06, held_hi=3.9315e-06, rstfall_hi=1.1115e-06, q_hi=-2.7924e-10, trip_hi=3.9269e-06, h7_v=1.584, h6_v=0, h5_v=0, h4_v=0, h3_v=1.584, h2_v=1.584, h1_v=0, h0_v=0, over_hi_v=0, under_hi_v=0, time_us=3.82, en_us=3.82, energy_nj=0.5529, code_hi=140, over_hi=0, under_hi=0, n_hi=140.85, on_mid=1.115e-07, off_mid=2.6115e-06, held_mid=2.6115e-06, rstfall_mid=1.1115e-06, q_mid=-1.7655e-10, trip_mid=2.6015e-06, m7_v=0 and 16 more
supply ss_cold_1v98_rc_low: ipd_na=0.19024
```
