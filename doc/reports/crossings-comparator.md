# comparator at the crossings

Made by `make crossings-comparator` on commit c8a8cb8, with no uncommitted changes outside the generated reports of doc/.

Every row of signoff/comparator.limits.toml without mismatch samples, judged by `signoff sim signoff/crossings/comparator.toml` on the extracted layout at the crossings below. The words met and missed are signoff's. Misses stand on signoff/pending as crossings:comparator:ROW:CORNER.

| corner | conditions |
|---|---|
| ss_cold | ss, 1.62 V, -40 C, R and C nominal |
| ff_hot | ff, 1.62 V, 125 C, R and C nominal |
| ss_rc_low_hot | ss, 1.62 V, 125 C, R and C low |
| ff_rc_high_cold | ff, 1.98 V, -40 C, R and C high |
| ss_cold_1v98_rc_high | ss, 1.98 V, -40 C, R and C high |
| ss_cold_1v98_rc_low | ss, 1.98 V, -40 C, R and C low |

| corner | row | signoff's word |
|---|---|---|
| ss_cold | ramp_delay | met: 41.284 ns (at most 50) at ss_cold; 2 values from 37.697 to 41.284 |
| ss_cold | delay_spread | met: 3.587 ns (at most 4) at ss_cold |
| ss_cold | single_transition | met: 1 count (at least 1, at most 1) at ss_cold |
| ss_cold | output_levels | met: 0.0600016 V (at least 0) at ss_cold |
| ss_cold | enable_settle | met: 316.447 ns (at most 1000) at ss_cold |
| ss_cold | supply_current | met: 16.3885 uA (at most 30) at ss_cold |
| ss_cold | powerdown_current | met: 0.0502736 nA (at most 100) at ss_cold |
| ff_hot | ramp_delay | met: 40.765 ns (at most 50) at ff_hot; 2 values from 37.508 to 40.765 |
| ff_hot | delay_spread | met: 3.257 ns (at most 4) at ff_hot |
| ff_hot | single_transition | met: 1 count (at least 1, at most 1) at ff_hot |
| ff_hot | output_levels | met: 0.0389061 V (at least 0) at ff_hot |
| ff_hot | enable_settle | met: 245.029 ns (at most 1000) at ff_hot |
| ff_hot | supply_current | met: 19.1898 uA (at most 30) at ff_hot |
| ff_hot | powerdown_current | missed: 176.722 nA (at most 100) at ff_hot |
| ss_rc_low_hot | ramp_delay | met: 42.602 ns (at most 50) at ss_rc_low_hot; 2 values from 39.765 to 42.602 |
| ss_rc_low_hot | delay_spread | met: 2.837 ns (at most 4) at ss_rc_low_hot |
| ss_rc_low_hot | single_transition | met: 1 count (at least 1, at most 1) at ss_rc_low_hot |
| ss_rc_low_hot | output_levels | missed: -0.00715012 V (at least 0) at ss_rc_low_hot |
| ss_rc_low_hot | enable_settle | met: 233.301 ns (at most 1000) at ss_rc_low_hot |
| ss_rc_low_hot | supply_current | met: 21.3096 uA (at most 30) at ss_rc_low_hot |
| ss_rc_low_hot | powerdown_current | met: 9.16573 nA (at most 100) at ss_rc_low_hot |
| ff_rc_high_cold | ramp_delay | met: 36.732 ns (at most 50) at ff_rc_high_cold; 2 values from 33.206 to 36.732 |
| ff_rc_high_cold | delay_spread | met: 3.526 ns (at most 4) at ff_rc_high_cold |
| ff_rc_high_cold | single_transition | met: 1 count (at least 1, at most 1) at ff_rc_high_cold |
| ff_rc_high_cold | output_levels | met: 0.137883 V (at least 0) at ff_rc_high_cold |
| ff_rc_high_cold | enable_settle | met: 262.931 ns (at most 1000) at ff_rc_high_cold |
| ff_rc_high_cold | supply_current | met: 20.5209 uA (at most 30) at ff_rc_high_cold |
| ff_rc_high_cold | powerdown_current | met: 0.173397 nA (at most 100) at ff_rc_high_cold |
| ss_cold_1v98_rc_high | ramp_delay | met: 39.897 ns (at most 50) at ss_cold_1v98_rc_high; 2 values from 35.059 to 39.897 |
| ss_cold_1v98_rc_high | delay_spread | missed: 4.838 ns (at most 4) at ss_cold_1v98_rc_high |
| ss_cold_1v98_rc_high | single_transition | met: 1 count (at least 1, at most 1) at ss_cold_1v98_rc_high |
| ss_cold_1v98_rc_high | output_levels | met: 0.13401 V (at least 0) at ss_cold_1v98_rc_high |
| ss_cold_1v98_rc_high | enable_settle | met: 286.33 ns (at most 1000) at ss_cold_1v98_rc_high |
| ss_cold_1v98_rc_high | supply_current | met: 19.8143 uA (at most 30) at ss_cold_1v98_rc_high |
| ss_cold_1v98_rc_high | powerdown_current | met: 0.0604425 nA (at most 100) at ss_cold_1v98_rc_high |
| ss_cold_1v98_rc_low | ramp_delay | met: 36.503 ns (at most 50) at ss_cold_1v98_rc_low; 2 values from 30.931 to 36.503 |
| ss_cold_1v98_rc_low | delay_spread | missed: 5.572 ns (at most 4) at ss_cold_1v98_rc_low |
| ss_cold_1v98_rc_low | single_transition | met: 1 count (at least 1, at most 1) at ss_cold_1v98_rc_low |
| ss_cold_1v98_rc_low | output_levels | met: 0.116029 V (at least 0) at ss_cold_1v98_rc_low |
| ss_cold_1v98_rc_low | enable_settle | met: 220.599 ns (at most 1000) at ss_cold_1v98_rc_low |
| ss_cold_1v98_rc_low | supply_current | met: 26.3681 uA (at most 30) at ss_cold_1v98_rc_low |
| ss_cold_1v98_rc_low | powerdown_current | met: 0.0604437 nA (at most 100) at ss_cold_1v98_rc_low |

The benches' figures, as signoff printed them:

```
ramp ss_cold: delay_ns=37.697..41.284, transitions=1, spread_ns=3.587
levels ss_cold: out_high_vlo_v=1.5653, out_low_vlo_v=3.2949e-05, out_high_vhi_v=1.518, out_low_vhi_v=6.4711e-05, margin_v=0.060002
enable ss_cold: settle_ns=316.45, vpd_v=8.464e-09
supply ss_cold: idd_ua=16.389, ipd_na=0.050274
ramp ff_hot: delay_ns=37.508..40.765, transitions=1, spread_ns=3.257
levels ff_hot: out_high_vlo_v=1.5226, out_low_vlo_v=0.023829, out_high_vhi_v=1.4969, out_low_vhi_v=0.025032, margin_v=0.038906
enable ff_hot: settle_ns=245.03, vpd_v=0.00012129
supply ff_hot: idd_ua=19.19, ipd_na=176.72
ramp ss_rc_low_hot: delay_ns=39.765..42.602, transitions=1, spread_ns=2.837
levels ss_rc_low_hot: out_high_vlo_v=1.5179, out_low_vlo_v=0.0074914, out_high_vhi_v=1.4508, out_low_vhi_v=0.0085463, margin_v=-0.0071501
enable ss_rc_low_hot: settle_ns=233.3, vpd_v=5.8416e-06
supply ss_rc_low_hot: idd_ua=21.31, ipd_na=9.1657
ramp ff_rc_high_cold: delay_ns=33.206..36.732, transitions=1, spread_ns=3.526
levels ff_rc_high_cold: out_high_vlo_v=1.9235, out_low_vlo_v=0.00028701, out_high_vhi_v=1.9199, out_low_vhi_v=0.00038209, margin_v=0.13788
enable ff_rc_high_cold: settle_ns=262.93, vpd_v=1.2869e-08
supply ff_rc_high_cold: idd_ua=20.521, ipd_na=0.1734
ramp ss_cold_1v98_rc_high: delay_ns=35.059..39.897, transitions=1, spread_ns=4.838
levels ss_cold_1v98_rc_high: out_high_vlo_v=1.9215, out_low_vlo_v=3.4046e-05, out_high_vhi_v=1.916, out_low_vhi_v=5.5513e-05, margin_v=0.13401
enable ss_cold_1v98_rc_high: settle_ns=286.33, vpd_v=8.8519e-09
supply ss_cold_1v98_rc_high: idd_ua=19.814, ipd_na=0.060443
ramp ss_cold_1v98_rc_low: delay_ns=30.931..36.503, transitions=1, spread_ns=5.572
levels ss_cold_1v98_rc_low: out_high_vlo_v=1.9075, out_low_vlo_v=5.672e-05, out_high_vhi_v=1.898, out_low_vhi_v=9.5469e-05, margin_v=0.11603
enable ss_cold_1v98_rc_low: settle_ns=220.6, vpd_v=8.8518e-09
supply ss_cold_1v98_rc_low: idd_ua=26.368, ipd_na=0.060444
```
