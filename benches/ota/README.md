# Benches of the OTA

Plain ngspice decks with a title line. Each instantiates `ota` by name, feeds it from {vdd},
loads it with {cload}, reads {vcm} (and later {vlo}, {vhi}), and echoes "name = number" in
the unit its name ends with. No deck holds a corner value, a model path or the netlist:
signoff supplies them (`signoff sim signoff/ota.toml BENCH [--schematic] [--corner NAME]`); signoff/ota.toml
names each as benches/ota/DECK.

| deck | analysis | prints | method |
|---|---|---|---|
| loop.sp | ac (two runs) | gain_db, ugf_mhz, pm_deg (and ugf_hz, ph_ugf_deg) | unity-gain follower with 2 pF; loop broken between out and inn by a probe, double injection (series voltage, then shunt current), T = (Tv Ti - 1)/(Tv + Ti + 2); gain at 1 Hz, UGF at the first 0 dB crossing, PM = 180 + arg T there |
| supply.sp | op twice | idd_ua (en = vdd), ipd_na (en = 0) | follower at vcm; current into the OTA's vdd pin, positive when drawn |
| dc.sp | dc sweeps | gain_dc_db, slope_inp_vv, slope_inn_vv, vx_inp_mv (and vx_inp, vx_inn from the measures) | open loop at vcm; coarse sweep +-20 mV finds where out crosses vcm, fine sweep +-1 mV in 0.5 uV steps gives the steepest slope; inp swept (inn at vcm), then inn swept (inp at vcm) |
| step.sp | tran | slew_vus (rising edge, then falling edge), slew_rise_vus, slew_fall_vus, overshoot_pct | follower, input pulse vlo -> vhi at 1 us and back at 5 us; slope of each output edge between 20% and 80% of the step |
| enable.sp | tran twice | settle_us, final_v, reached, final_ok, then settle_held_us | follower, input at vcm, en 0 -> 1 at 1 us from power-down; final = v(out) 10 us after the edge; settle = last time outside final +- 1% of final; counted only if out reached vcm/2 after the edge and final is within 1% of v(inp), else 10 us (the window); a second run with en held high gives settle_held_us |
| offset.sp | op | vos_mv | follower at vcm, v(out) - v(inp); signoff runs it over 30 fixed-seed mismatch samples for the sigma |
| cmrr.sp | ac twice at 10 Hz | cmrr_db, adm_db | open loop; DC point held by 1 GH from out to inn and 1 F from inn to an AC source; AC on inp (Adm), then on inp and inn (Acm) |
| psrr.sp | ac twice at 1 kHz | psrr_db, avdd_db | as cmrr.sp; AC on inp (Adm), then on vdd only (Avdd) |
| noise.sp | noise at 100 kHz | vn_nv | follower, input-referred density |
| model_enable.sp | tran | von_v, vpd_v, settle_us, final_v, reached, final_ok | follower at vcm, en 1 -> 0 at 1 us -> 1 at 6 us: the power-down output voltage and the enable-to-settle time (measured as enable.sp does); used by the Verilog-A model's side-by-side test (tests/test_views_model.py), judged by no row |
| model_swing.sp | op twice | vout_low_v, vout_high_v | open loop, inp 100 mV below and above inn at vcm: the output limits; used by the model's fit and side-by-side test, judged by no row |
| op.sp | op | gm1_us, gm2_us, gm5_us, cc_pf, i6_ua, i7_ua, i8_ua, idd_ua, gds2_us, gds4_us, gds5_us, gds8_us, vtail_v, gm3_us, gds7_us | follower at vcm; device readouts of schematic instances, so --schematic only; used by the tests' second computations, judged by no row |

In a prototype run at tt (a variant with a 2 um Rz) ngspice's .op converged to a false point
(tail node at -0.6 V, 792 uA from vdd); `.nodeset v(out)={vcm}` gave the true point in that
run, so every follower deck sets it.

The checks of each bench's method against a second computation at tt are in
tests/test_ota_tt.py (its docstring lists them); the enable measure's own cases are in
tests/test_enable_measure.py.
