# Design review table

One row a finding of the plan's design reviews: the test or run that covers it now, or the
part of the plan (and its signoff/pending row) that will bring it. Round 1 is the plan's own
review (findings DR-1 to DR-12); round 2 holds the cases filed as issue 6 (a second review of
the plan, by reading; the project's own runs for them are named in each row). The cases that held are written up
in doc/design_review.rst, as issue 6 asks.

## Round 1

| finding | what covers it | state |
|---|---|---|
| DR-1 input pins swapped, every follower latches | topology in netlist/ota.py (M1 gate inn on the diode side, M2 gate inp on n1); tests/test_ota_tt.py::test_input_polarity runs benches/dc.sp at tt on the schematic: slope from inp > 0, slope from inn < 0 | covered |
| DR-2 corners composed two ways | corners come only from signoff/ota.limits.toml; bowgm/spice.py composes each from the kit's continuous/parameters_fet/res/cap files with models_global, in signoff's order; tests/test_char.py: the ss_hot header and table name res high and cap high, and benches/op.sp at ss_hot through the project's own header gives gm1, I6 (RB) and Cc within 1e-3 of `signoff sim --corner ss_hot`; tables/passives.csv holds RB's sheet resistance and the MIM per area and perimeter per corner | covered |
| DR-3 the enable bench passes a dead OTA | benches/enable.sp counts the time only if out reached vcm/2 after the edge and final lies within 1% of v(inp), else prints the 10 us window; tests/test_enable_measure.py runs it on stand-ins: a dead output, a floating output and a final 1.1% off each print 10 us, an RC output gives tau ln(100); the [[fault]] enable_open (the enable switch's gate on vdd, in the schematic and the layout) fails spec:enable_settle in signoff's faults check | covered |
| DR-4 gm_half never reaches the agreement test | every gm the sizer predicts (bowgm/size.py device_point) goes through gm_from_veff with Veff = veff_from_gm_id(gm/ID from the table); tests/test_equations_check.py: in a copy of the package, gm_from_veff's closed form edited alone stops check() naming it, and the closed form and derive() edited together pass check(); the [[fault]] gm_half plants that self-consistent edit and `make proof` prints `MISS proof:ota:` for the gain and the UGF at every corner (6 misses in a run on a copy); signoff's faults check runs it in every CI run | covered |
| DR-5 square-law Veff negative in weak inversion | Veff = 2/(gm/ID) from the tables in every prediction (bowgm/size.py), VGS for the CMIR bounds read from the tables (at VSB between the 0 and 0.3 V sweeps); tests/test_size.py::test_weak_inversion_pair_gain_against_ngspice sizes a pair at gm/ID = 24 /V and finds the predicted gain positive and within 3 dB of the loop bench at tt | covered |
| DR-6 committed sizing lets CI sign off stale sizes | the Makefile sizes into build/ota/ota.sizing.json on every run (bowgm size), both generators read that file through one reader (bowgm/sizing.py), and signoff's [[rebuilt]] holds designs/ota/ota.sizing.json equal to it; tests/test_size.py: a garbled, unit-less, negative, unknown-key or infeasible spec exits 1 naming the key or the binding row and writes nothing, and the committed spec sizes to the committed file | covered |
| DR-7 the project cannot mark a row out of reach | `out_of_reach` goes on the locked row, outside the project, once three recorded attempts stand in a closing note; release runs `signoff run --release` | no test (the locked file is not the project's to change) |
| DR-8 pfet_01v8 loads cap the CMIR; crossings | specs/ota.toml chooses pfet_01v8_lvt loads and an nfet_01v8_lvt pair; the sizer computes both CMIR bounds at every corner of the specification from the tables and stops unless [vlo, vhi] lies inside with 50 mV to spare; benches/step.sp runs the follower between vlo and vhi at the three corners; the study corners ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.62 V, 125 C) of specs/ota.toml get their own tables from make char, and the sizer prints both bounds there (designs/ota/ota.sizing.json, section study; tests/test_size.py::test_study_corners_printed_not_judged); make study (bowgm/study.py, tests/test_study.py) runs benches loop, step, enable and supply on the extracted layout at ss_cold and ff_hot, after a tt run that must reproduce signoff's figures, into doc/reports/study-ota.md | covered: the equations at every corner, the benches at the crossings (make study; figures for information, judged against nothing). Find of make study: at ff_hot the power-down current ipd_na is 377.7, over the 100 nA that the specification holds at its own three corners (all other study figures inside its limits) |
| DR-9 ngspice's two default threads stall | signoff's run folders carry `set num_threads=1` (seen in build/signoff/ota.sim.loop/spice/.spiceinit); every run of bowgm/spice.py writes its own folder's .spiceinit with it; tests/test_char.py::test_one_thread_cpu_within_wall: a run of over 0.5 s uses at most 1.05 times its wall time in CPU | covered |
| DR-10 CI budget for four configurations | .ci/run prints each step's elapsed time and make prints pytest's and signoff run's; each issue's closing note gives the CI run timed under `taskset -c 0,1` | covered for ota; the other configurations are not built |
| DR-11 unpinned packages | requirements.txt and netlist/requirements.txt pin every package exactly, transitive ones included; make check-tables compares headers exactly and numbers within 1e-4 relative, and tests/test_char.py shows 2e-4 failing and 5e-5 passing in both orders | covered |
| DR-12 fault copies import the unpatched tree | .ci/run builds both venvs once outside the clone and exports PY and PYHDL, so make and the faults' builds in signoff's copies use them; bowgm is never installed (it runs from the copy's root); signoff run's faults check plants all five faults of the plan (gm_half, cc_third, enable_open, guard_ring_removed, lambda_swap) in copies and each is caught in CI | covered |

## Round 2 (issue 6)

| case | what covers it | state |
|---|---|---|
| R2-1 a guard ring or ground strap joined to vss only through the substrate passes every check | the case holds: a probe on a scratch copy of the v0 layout kept M8's guard-ring metal off the vss rail and `signoff run --only drc,lvs,pex` still passed, as did `--only spec`, because extraction joins every tap through the one substrate node. Now `make check-layout` (layout/check.py, part of `make check`) traces vss and vdd in the GDS through li, metal, contacts and vias only (no diffusion, well or substrate joins): every p+ tap (the pair's guard ring and every nmos tap ring) and every nmos source strap joined to a p+ tap must reach the vss label, every n-well tap the vdd label. tests/test_layout_check.py::test_closed_unconnected_ring_fails_the_vss_trace draws a closed guard ring whose metal stops short of the vss rail and sees the check fail naming it; on the current layout the trace passes for 7 p+ taps, 5 n-well taps and 39 nmos source straps | covered |
| R2-2 the Verilog-A model can ignore enable and still pass | tests/test_views_model.py runs the committed views/ota.va (compiled by openvaf in tmp_path) and the extracted layout at tt in the same decks: benches/loop.sp (gain within 1 dB, UGF within 10%, phase margin within 5 degrees), benches/step.sp (slew within 10%, each edge), benches/model_enable.sp, an en 1-0-1 run (power-down output voltage within 50 mV, enable-to-settle time within 25%), and benches/model_swing.sp (open-loop output high and low limits within 50 mV each), each tolerance with its reason in the test's docstring; a copy of the model with the enable factor made 1 passes gain, UGF, phase margin, slew and limits and fails the power-down voltage (0.9 V against 0.7 uV) and the settle time (0 against 0.32 us) | covered |
