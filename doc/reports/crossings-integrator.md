# integrator at the crossings

Made by `make crossings-integrator` on commit c8a8cb8, with no uncommitted changes outside the generated reports of doc/.

Every row of signoff/integrator.limits.toml without mismatch samples, judged by `signoff sim signoff/crossings/integrator.toml` on the extracted layout at the crossings below. The words met and missed are signoff's. Misses stand on signoff/pending as crossings:integrator:ROW:CORNER.

| corner | conditions |
|---|---|
| ss_cold | ss, 1.62 V, -40 C, R and C nominal |
| ff_hot | ff, 1.62 V, 125 C, R and C nominal |
| ss_rc_low_hot | ss, 1.62 V, 125 C, R and C low |
| ff_rc_high_cold | ff, 1.98 V, -40 C, R and C high |
| ss_cold_rc_high | ss, 1.62 V, -40 C, R and C high |

| corner | row | signoff's word |
|---|---|---|
| ss_cold | ramp_slope | met: 0.1133328 V/us (at least 0.084, at most 0.16) at ss_cold |
| ss_cold | ramp_linearity | met: 0.01127543 mV (at most 0.3) at ss_cold |
| ss_cold | start_error | met: 0.4473092 mV (at most 5) at ss_cold |
| ss_cold | enable_settle | met: 0.521651 us (at most 2) at ss_cold |
| ss_cold | supply_current | met: 37.2082 uA (at most 100) at ss_cold |
| ss_cold | powerdown_current | met: 0.106783 nA (at most 100) at ss_cold |
| ff_hot | ramp_slope | met: 0.1132566 V/us (at least 0.084, at most 0.16) at ff_hot |
| ff_hot | ramp_linearity | met: 0.03030848 mV (at most 0.3) at ff_hot |
| ff_hot | start_error | met: 1.293219 mV (at most 5) at ff_hot |
| ff_hot | enable_settle | met: 0.324336 us (at most 2) at ff_hot |
| ff_hot | supply_current | met: 42.7552 uA (at most 100) at ff_hot |
| ff_hot | powerdown_current | missed: 822.031 nA (at most 100) at ff_hot |
| ss_rc_low_hot | ramp_slope | met: 0.1505719 V/us (at least 0.084, at most 0.16) at ss_rc_low_hot |
| ss_rc_low_hot | ramp_linearity | met: 0.0192246 mV (at most 0.3) at ss_rc_low_hot |
| ss_rc_low_hot | start_error | met: 1.286552 mV (at most 5) at ss_rc_low_hot |
| ss_rc_low_hot | enable_settle | met: 0.347122 us (at most 2) at ss_rc_low_hot |
| ss_rc_low_hot | supply_current | met: 47.9153 uA (at most 100) at ss_rc_low_hot |
| ss_rc_low_hot | powerdown_current | met: 43.0169 nA (at most 100) at ss_rc_low_hot |
| ff_rc_high_cold | ramp_slope | met: 0.08796984 V/us (at least 0.084, at most 0.16) at ff_rc_high_cold |
| ff_rc_high_cold | ramp_linearity | met: 0.006696719 mV (at most 0.3) at ff_rc_high_cold |
| ff_rc_high_cold | start_error | met: 0.4628956 mV (at most 5) at ff_rc_high_cold |
| ff_rc_high_cold | enable_settle | met: 0.383916 us (at most 2) at ff_rc_high_cold |
| ff_rc_high_cold | supply_current | met: 45.8586 uA (at most 100) at ff_rc_high_cold |
| ff_rc_high_cold | powerdown_current | met: 0.294553 nA (at most 100) at ff_rc_high_cold |
| ss_cold_rc_high | ramp_slope | met: 0.08788487 V/us (at least 0.084, at most 0.16) at ss_cold_rc_high |
| ss_cold_rc_high | ramp_linearity | met: 0.01103814 mV (at most 0.3) at ss_cold_rc_high |
| ss_cold_rc_high | start_error | met: 0.5722938 mV (at most 5) at ss_cold_rc_high |
| ss_cold_rc_high | enable_settle | met: 0.609048 us (at most 2) at ss_cold_rc_high |
| ss_cold_rc_high | supply_current | met: 32.5371 uA (at most 100) at ss_cold_rc_high |
| ss_cold_rc_high | powerdown_current | met: 0.106783 nA (at most 100) at ss_cold_rc_high |

The benches' figures, as signoff printed them:

```
ramp ss_cold: slope_vus=0.11333, nonlin_mv=0.011275, start_mv=0.44731, offset_mv=-0.44731
enable ss_cold: settle_us=0.52165, vend_v=0.68112
supply ss_cold: idd_ua=37.208, ipd_na=0.10678
ramp ff_hot: slope_vus=0.11326, nonlin_mv=0.030308, start_mv=1.2932, offset_mv=-1.2932
enable ff_hot: settle_us=0.32434, vend_v=0.68068
supply ff_hot: idd_ua=42.755, ipd_na=822.03
ramp ss_rc_low_hot: slope_vus=0.15057, nonlin_mv=0.019225, start_mv=1.2866, offset_mv=-1.2866
enable ss_rc_low_hot: settle_us=0.34712, vend_v=0.68085
supply ss_rc_low_hot: idd_ua=47.915, ipd_na=43.017
ramp ff_rc_high_cold: slope_vus=0.08797, nonlin_mv=0.0066967, start_mv=0.4629, offset_mv=-0.4629
enable ff_rc_high_cold: settle_us=0.38392, vend_v=0.68015
supply ff_rc_high_cold: idd_ua=45.859, ipd_na=0.29455
ramp ss_cold_rc_high: slope_vus=0.087885, nonlin_mv=0.011038, start_mv=0.57229, offset_mv=-0.57229
enable ss_cold_rc_high: settle_us=0.60905, vend_v=0.68097
supply ss_cold_rc_high: idd_ua=32.537, ipd_na=0.10678
```
