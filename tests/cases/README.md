# Test inputs written by the project

| file | what it is | must |
|---|---|---|
| sizing-missing-key.json | the hand sizing with M1's l_um removed | fail, naming M1 and l_um |
| sizing-negative.json | the hand sizing with M5's w_um = -48 | fail, naming M5 and w_um |
| sizing-unit-string.json | the hand sizing with Cc's w_um = "26 um" (a string, not a number) | fail, naming Cc and w_um |
| sizing-garbled.json | the first half of the hand sizing file (cut JSON) | fail, saying garbled |
| bench-good.log | an ngspice log with three echoed results among ngspice chatter | parse all three |
| bench-garbled.log | a log whose result line holds "nan(ind)" for a value | fail, naming the line |
| bench-twice.log | a log printing one name twice with different values | keep both values in order; fail where one value is required, naming it |
| ota-dead.sp | stand-in OTA whose output is held at vss | enable bench prints the window, 10 us |
| ota-floating.sp | stand-in OTA whose output floats (1 GOhm leak) | enable bench prints the window, 10 us |
| ota-rc.sp | stand-in OTA: after en, out = v(inp) through 100 kOhm into 2 pF | settle_us = 0.2 us x ln(100) = 0.921 us (hand) |
| ota-final-off-1p1.sp | as ota-rc.sp with out = 0.989 v(inp): final 1.1% off | enable bench prints the window, 10 us |
| ota-final-off-0p9.sp | as ota-rc.sp with out = 0.991 v(inp): final 0.9% off | settle_us measured, 0.921 us |
| table-base.csv | a small device summary table (two rows), the base that tests/test_char.py varies in tmp_path | read and compare clean with itself |
| table-garbled.csv | the base with a row cut short | fail, naming the file and row |
| table-other-corner.csv | a lookup table whose header names ff_cold | fail when read as tt, naming the file |
| limits-nokit.toml | a limits file whose kit is nokit (not on this machine) | make_tables fails, naming nokit |
| spec-unitless.toml | the sizer's spec with choices.gm_id_pair = 20 (no unit) | fail naming choices.gm_id_pair, write nothing |
| spec-negative.toml | the sizer's spec with choices.l_pair = "-2 um" | fail naming choices.l_pair, write nothing |
| spec-unknown-key.toml | the sizer's spec with an unknown key choices.rz_kohm | fail naming choices.rz_kohm, write nothing |
| spec-infeasible-idd.toml | the sizer's spec asking 65% margin on the supply current (35 uA at the worst corner) | fail naming supply_current, write nothing |
| spec-gmid24.toml | the sizer's spec with the pair at gm/ID = 24 /V (weak inversion, VGS - Vt < 0: DR-5) | size; predicted gain positive and within 3 dB of ngspice at tt |
| spec-garbled.toml | the sizer's spec cut short, with an unclosed section header | fail saying garbled, write nothing |
| views-ota-top.sch | an xschem schematic: one instance of views/ota.sym with a labelled pin (VDDA, GND, INP, INN, OUT, EN) on each of its pins | netlist to `x1 VDDA GND INP INN OUT EN ota` |
| views-integrator-top.sch | an xschem schematic: one instance of views/integrator.sym with a labelled pin (VDDA, GND, VSTART, RST, RAMP, EN) on each of its pins | netlist to `x1 VDDA GND VSTART RST RAMP EN integrator` |
| draw_layout_cases.py | script that draws small GDS cases for layout/check.py into a folder at test time: clean, ring_gap, swapped_finger, ring_unconnected, no_end_dummy, centroid_x_20nm, centroid_y_20nm, centroid_x_11nm, centroid_y_11nm, centroid_5nm, ntap_off_vdd, strap_off_vss (no GDS is committed; 1 nm database unit) | clean and centroid_5nm pass; the others fail naming the guard ring, the centroid and the axis past the 10 nm limit, the vss trace, the missing end dummy, the n-well tap off vdd, and the nmos source strap off vss; each of the new cases differs from clean in one feature and passes every other check |
| spec-study-garbled.toml | the sizer's spec with study ss_cold's temp = -40 (no unit) | fail naming study[0] and temp, write nothing |
| search-a.toml | a [search] section: l_pair 1 and 2 um, l_load 2 um, and gm_id_pair (not a length) | with search-b.toml, lengths 1, 2, 3 um, each naming its files and lists |
| search-b.toml | a [search] section: l_tail 3 and 1 um | see search-a.toml |
| search-none.toml | a spec file without [search] | fail, naming the file and [search] |
| search-no-lengths.toml | a [search] section without an l_* list | fail, naming the file |
| search-unitless.toml | l_pair = ["1 um", "2"] | fail, naming search.l_pair and '2' |
| search-zero.toml | l_load = ["0 um"] | fail, naming search.l_load |
| search-not-a-list.toml | l_pair = "2 um" (not a list) | fail, naming search.l_pair |
| spec-unknown-section.toml | the sizer's spec with [search] misspelled [serach] | fail naming serach, write nothing |
| cmp-rc.sp | stand-in comparator: a decision 0.1 mV wide about inp - inn = {cmp_vos}, out through a resistance ({cmp_rlo} at inn = vlo to {cmp_rhi} at vhi, linear between) into the bench's cload; out at vss with en low | ramp delay R cload ln 2 at each end and the spread between them; settle R cload ln 10 (+0.5 ns, half the en edge); vos_mv = cmp_vos; levels vdd and 0; delay_plot.sp: R(inn) cload ln 2 at each inn and R(0.9 V) cload ln 2 after each step, the window for a step under the offset |
| cmp-chatter.sp | stand-in comparator: out high for inp - inn in (0, 2 mV) and above 4 mV, low between, 1 ns output | ramp transitions = 3 in each run |
| cmp-stuck-low.sp | stand-in comparator whose out is held at vss | ramp delay and spread 2000 ns, transitions 0; margin -0.9 vdd; settle 3000 ns; offset run fails; every point of delay_plot.sp 2000 ns |
| cmp-inverted.sp | stand-in comparator of the wrong sense (out high when inp < inn) | ramp delay and spread 2000 ns, transitions 1; margin -0.9 vdd; settle 3000 ns; offset run fails |
| cmp-levels.sp | stand-in comparator with set output levels {cmp_high_vlo}, {cmp_low_vlo}, {cmp_high_vhi}, {cmp_low_vhi} | margin_v = the least of the four margins, each 1 mV either side of 0 in turn |
| cmp-supply.sp | stand-in comparator drawing {cmp_idd} from vdd with en high, {cmp_ipd} with en low | idd_ua and ipd_na equal to them, with their sign |
| cmp-wake-dip.sp | stand-in comparator whose out, after en rises, goes high at 44.6 ns, low at 102.2 ns and high for good at 183.3 ns (a 200 ns filter of en and three thresholds), 1 ns output | settle_ns from the last rise: 183.3 + 2.3 (ln 10 x 1 ns) + about 0.5 ns |
| cmp-five-ports.sp | a comparator subcircuit without its en port | every comparator bench fails to run |
| specs/*.limits.toml | the sizer study's cases (make sizer-study, bowgm/sizer_study.py): thirteen limits files of the locked form, each with its load and the six binding rows' limits, spanning 1 to 5 pF, 1 to 20 MHz, 10 to 400 uA, 60 to 78 dB, 1 to 10 V/us and 55 to 65 deg; each file's comment says what the case is. The two named infeasible-* are specifications no OTA of this block's form can meet, with the reason in the comment | every file passes `signoff validate`; the infeasible ones are refused by the sizer; every other one is sized, and signoff's misses on its design stand on signoff/pending |
| int-ideal.sp | stand-in integrator: an ideal integrator at {int_slope} V/s from rst's mid-edge, out = it + {int_offset}; with rst high it relaxes to vstart (en low: to vss) in {int_tau}; draws {int_idd} ramping, {int_ihold} held, {int_ipd} with en low | ramp: slope_vus = int_slope, nonlin_mv 0, offset_mv = int_offset with its sign; settle_us = 0.5 ns + int_tau ln(vstart/(0.01 vstart + int_offset)), or 6 us where the offset puts out outside the band; idd_ua and ipd_na equal to the currents, with their sign |
| int-bow.sp | stand-in integrator whose out = vstart + {int_offset} + {int_slope} u + {int_curv} u^2, u after rst's mid-edge | slope, bow and start error of the hand figures of a parabola on its vlo-vhi window (tests/test_integrator_benches.py) |
| int-dead.sp | stand-in integrator whose out is held at vss | ramp_fit.py fails (out never reaches vlo); settle_us 6 us, the window |
| int-five-ports.sp | an integrator subcircuit without its en port | every integrator bench fails to run |
| ramp_cases.py | script that writes synthetic runs of the ramp bench (ramp_out.txt and ramp_par.txt) into a folder at test time: straight ramps with start errors and slopes each side of the limits, parabolas of known bow, single-point errors, slow, dead and flat ramps, coarse time steps, garbled and missing files (its docstring lists them; no waveform is committed) | ramp_fit.py gives the hand figures, and fails naming the file on the slow, dead, flat, coarse (49 points), early-ending, garbled and missing cases |
| adc8-standin.sp | stand-in adc8 cell (no kit models): an inner ramp node "ramp" held at vstart while rst is high and rising at {adc8_slope} while rst is low and en high; a tanh comparator of ramp against vin into 1 kOhm and 1 pF (cmp at vss while en is low); {adc8_idd} from vdd while en is high | benches/adc8/smoke.sp gives the hand codes floor(((vin - vstart)/slope + 1.19 to 1.5 ns) fclk), the range cases and energy = vdd x adc8_idd x en-high time |
| adc8-linearity-standin.sp | a linearity transient of five stand-in cells (vin 0.7 to 1.1 V) writing trips.txt and ramps.txt in the form benches/adc8/linearity.py reads | linearity.py reads it: INL and DNL under 0.01 LSB, code of vhi 181, and the smoke deck's codes either side of its transition 100 |
| linearity_cases.py | writes synthetic trips.txt and ramps.txt into a test's folder: straight, bowed, stepped (a lost clock edge) and knotted ramps (transitions placed at will), with a delay per cell | the hand INL, DNL, code of vhi and LSB of tests/test_adc8_linearity.py's docstring |
| datasheet-ota.md | the OTA's datasheet text as bowgm/datasheet.py wrote it at commit 63c43a3, before the blocks named their plots in block.toml, from the synthetic run, sizes, stamps and beyond report of tests/test_datasheet.py (generated by that writer; regenerate only where the OTA's datasheet is meant to change) | the writer reproduces it line for line |
