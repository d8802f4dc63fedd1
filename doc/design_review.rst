Design review table
===================

One row a finding of the project's design reviews: the test or run that covers it now, or the
part of the plan (and its signoff/pending row) that will bring it. Round 1 is the review of
the plan (Design review of the plan, round 1: DR-1 to DR-12); round 2 holds the cases of the
second review of the plan (R2-1, R2-2), each written up below the tables; the round for the
next release (NR-1 to NR-5) is the plan's review of the comparator, integrator and adc8
(Design review of the plan, round for the next release); the review of the first release's
code (RV-1 to RV-10) and of the sizer (SZ-1 to SZ-7) are the rounds that followed. The
defects filed against the second release (CX-1, CX-2, DOC-1) close the table.

Round 1
-------

.. list-table:: Round 1: the plan
   :header-rows: 1
   :widths: 20 60 20

   * - finding
     - what covers it
     - state
   * - DR-1 input pins swapped, every follower latches
     - topology in designs/ota/topology.toml (M1 gate inn on the diode side, M2 gate inp on n1); tests/test_ota_tt.py::test_input_polarity runs benches/ota/dc.sp at tt on the schematic: slope from inp > 0, slope from inn < 0
     - covered
   * - DR-2 corners composed two ways
     - corners come only from signoff/ota.limits.toml; bowgm/spice.py composes each from the kit's continuous/parameters_fet/res/cap files with models_global, in signoff's order; tests/test_char.py: the ss_hot header and table name res high and cap high, and benches/ota/op.sp at ss_hot through the project's own header gives gm1, I6 (RB) and Cc within 1e-3 of `signoff sim --corner ss_hot`; tables/passives.csv holds RB's sheet resistance and the MIM per area and perimeter per corner
     - covered
   * - DR-3 the enable bench passes a dead OTA
     - benches/ota/enable.sp counts the time only if out reached vcm/2 after the edge and final lies within 1% of v(inp), else prints the 10 us window; tests/test_enable_measure.py runs it on stand-ins: a dead output, a floating output and a final 1.1% off each print 10 us, an RC output gives tau ln(100); the [[fault]] enable_open (the enable switch's gate on vdd, in the schematic and the layout) fails spec:enable_settle in signoff's faults check
     - covered
   * - DR-4 gm_half never reaches the agreement test
     - every gm the sizer predicts (bowgm/size.py device_point) goes through gm_from_veff with Veff = veff_from_gm_id(gm/ID from the table); tests/test_equations_check.py: in a copy of the package, gm_from_veff's closed form edited alone stops check() naming it, and the closed form and derive() edited together pass check(); the [[fault]] gm_half plants that self-consistent edit and `make proof` prints `MISS proof:ota:` for the gain and the UGF at every corner (6 misses in a run on a copy); signoff's faults check runs it in every CI run
     - covered
   * - DR-5 square-law Veff negative in weak inversion
     - Veff = 2/(gm/ID) from the tables in every prediction (bowgm/size.py), VGS for the CMIR bounds read from the tables (at VSB between the 0 and 0.3 V sweeps); tests/test_size.py::test_weak_inversion_pair_gain_against_ngspice sizes a pair at gm/ID = 24 /V and finds the predicted gain positive and within 3 dB of the loop bench at tt
     - covered
   * - DR-6 committed sizing lets CI sign off stale sizes
     - the Makefile sizes into build/ota/ota.sizing.json on every run (bowgm size), both generators read that file through one reader (bowgm/sizing.py), and signoff's [[rebuilt]] holds designs/ota/ota.sizing.json equal to it; tests/test_size.py: a garbled, unit-less, negative, unknown-key or infeasible spec exits 1 naming the key or the binding row and writes nothing, and the committed spec sizes to the committed file
     - covered
   * - DR-7 the project cannot mark a row out of reach
     - `out_of_reach` goes on the locked row, outside the project, once three recorded attempts stand in a closing note; release runs `signoff run --release`
     - no test (the locked file is not the project's to change)
   * - DR-8 pfet_01v8 loads cap the CMIR; crossings
     - the OTA's spec file (designs/ota/spec.toml) chooses pfet_01v8_lvt loads and an nfet_01v8_lvt pair; the sizer computes both CMIR bounds at every corner from the tables and refuses a sizing unless [vlo, vhi] lies inside with 50 mV to spare and the lower bound stays 50 mV under the integrator's vstart (0.68 V), the lowest input common mode in use; tests/test_size_judge.py holds the stop: each bound just past and just inside its margin at each corner, one corner past and one inside in both orders, the worse of two corners named, and the vstart bound (test_lowest_input_common_mode_in_use_sets_the_bottom); benches/ota/step.sp runs the follower between vlo and vhi at the three corners; the study corners ss_cold and ff_hot get their own tables and the sizer prints both bounds there (tests/test_size.py::test_study_corners_printed_not_judged); make study runs the benches at the crossings and prints each figure beside the specification's limit with no verdict (tests/test_study.py::test_report_prints_limits_beside_the_figures_with_no_verdict)
     - covered. Figures, not findings: the power-down current at ff_hot (ff, 1.62 V, 125 C) was 377.7 nA (make study on commit 0a1527c, the first release's sizing); at ff 1.98 V 125 C, outside the specification, 544.2 nA (make beyond on commit 0a1527c); the re-sized OTA's figures are in doc/reports/study-ota.md and beyond-ota.md with their runs
   * - DR-9 ngspice's two default threads stall
     - signoff's run folders carry `set num_threads=1` (seen in build/signoff/ota.sim.loop/spice/.spiceinit); every run of bowgm/spice.py writes its own folder's .spiceinit with it; tests/test_char.py::test_one_thread_cpu_within_wall: a run of over 0.5 s uses at most 1.05 times its wall time in CPU
     - covered
   * - DR-10 CI budget for four configurations
     - .ci/run prints each step's elapsed time and make prints pytest's and signoff run's; each issue's closing note gives the CI run timed under `taskset -c 0,1`
     - covered for ota; the other configurations are not built
   * - DR-11 unpinned packages
     - requirements.txt and netlist/requirements.txt pin every package exactly, transitive ones included; make check-tables compares headers exactly and numbers within 1e-4 relative, and tests/test_char.py shows 2e-4 failing and 5e-5 passing in both orders
     - covered
   * - DR-12 fault copies import the unpatched tree
     - .ci/run builds both venvs once outside the clone and exports PY and PYHDL, so make and the faults' builds in signoff's copies use them; bowgm is never installed (it runs from the copy's root); signoff run's faults check plants all five faults of the plan (gm_half, cc_third, enable_open, guard_ring_removed, lambda_swap) in copies and each is caught in CI
     - covered

Round 2
-------

.. list-table:: Round 2: the plan read again
   :header-rows: 1
   :widths: 20 60 20

   * - finding
     - what covers it
     - state
   * - R2-1 a guard ring or ground strap joined to vss only through the substrate passes every check
     - the case holds: a probe on a scratch copy of the v0 layout kept M8's guard-ring metal off the vss rail and `signoff run --only drc,lvs,pex` still passed, as did `--only spec`, because extraction joins every tap through the one substrate node. Now `make check-layout` (layout/check.py, part of `make check`) traces vss and vdd in the GDS through li, metal, contacts and vias only (no diffusion, well or substrate joins): every p+ tap (the pair's guard ring and every nmos tap ring) and every nmos source strap joined to a p+ tap must reach the vss label, every n-well tap the vdd label. tests/test_layout_check.py::test_closed_unconnected_ring_fails_the_vss_trace draws a closed guard ring whose metal stops short of the vss rail and sees the check fail naming it; test_ntap_off_the_vdd_label_fails_the_vdd_trace and test_nmos_source_strap_off_vss_fails_the_vss_trace draw an n-well tap off the vdd label and an nmos source strap off vss
     - covered
   * - R2-2 the Verilog-A model can ignore enable and still pass
     - tests/test_views_model.py runs the committed views/ota.va (compiled by openvaf in tmp_path) and the extracted layout at tt in the same decks: benches/ota/loop.sp (gain within 1 dB, UGF within 10%, phase margin within 5 degrees), benches/ota/step.sp (slew within 10%, each edge), benches/ota/model_enable.sp, an en 1-0-1 run (power-down output voltage within 50 mV, enable-to-settle time within 25%), and benches/ota/model_swing.sp (open-loop output high and low limits within 50 mV each), each tolerance with its reason in the test's docstring; a copy of the model with the enable factor made 1 passes gain, UGF, phase margin, slew and limits and fails the power-down voltage (0.9 V against 0.7 uV) and the settle time (0 against 0.32 us)
     - covered

Round for the next release
--------------------------

.. list-table:: Round for the next release: comparator, integrator, adc8
   :header-rows: 1
   :widths: 20 60 20

   * - finding
     - what covers it
     - state
   * - NR-1 the slope window does not close once the comparator's delay and the start error are counted; the count wraps
     - The window: bowgm/blocks/integrator.py sizes R and C so that the slope sits in the middle of adc8's window, with the comparator's predicted delay and the start error counted (doc/integrator-datasheet.md, its window section: 0.08581 to 0.16 V/us; signoff run slopes 0.1134, 0.08784, 0.1508 V/us at tt, ss_hot, ff_cold (make signoff-integrator on commit 9d40964)). The slope proof: make proof-integrator (doc/reports/proof-integrator.md) holds the predicted slope within 1% of ngspice on the schematic (+0.2 to +0.4%) and on the extracted layout (+0.8%) at the three corners. adc8's code of vhi on the extracted layout, make signoff-adc8 on commit 9d40964: 187, 242, 140 (at most 250). The count: the sequencer (rtl/adc8_seq.v) samples cmp as a level, gives code 0 and the under-range flag for a cmp high when rst falls, saturates at 255 with the over-range flag and ends every conversion by 256 periods after rst falls: tests/test_adc8_seq.py runs its Icarus bench (cmp never rising ends at edge 256 with 255 and over; a planted count without an end is caught); tests/test_adc8_smoke.py runs benches/adc8/smoke.sp through d_cosim on a behavioural stand-in; tests/test_adc8_second.py runs benches/adc8/range.sp through signoff sim on the transistor-level schematic at tt, ss_hot and ff_cold: vin = 0.6 V gives code 0 with under set and en high for WAKE + 1 periods, 1.55 V gives 255 with over set and en high for WAKE + 256 periods, each within 8 us. The range bench is not run on the extracted layout (signoff/adc8.toml judges no row by it)
     - covered
   * - NR-2 the ramp-delay model leaves out the first stage's dead zone
     - bowgm/blocks/comparator.py predicts the delay as the first stage's fall from vdd to its balance (first_stage_fall, whose R1 -> infinity limit is the review's dead zone, dead_zone, printed beside it) and the second stage's rise (second_stage_time), each with derive() and check(); the proof (make proof-comparator, doc/reports/proof-comparator.md) holds the delay at vlo and vhi within 30% at the three corners on the schematic; a first run found the dead zone alone 2 times the ramp bench's delay (102 against 50 ns at tt on a 10 uA sizing), which is why the finite R1 is in the model; tests/test_comparator_tt.py holds the prediction against a hand figure and shows a factor of 2 in C1 breaking the 30% agreement
     - covered
   * - NR-3 the comparator proof's formulas do not describe an uncompensated stage
     - the comparator's predictions take Cc = Cgd5 plus the wiring from n1 to out, GBW = A0 x f(-3 dB) from the model's transfer function, the falling slew I8/(C2 + Cc') and the rising from M5's tabled current; benches/comparator/ac.sp holds the open loop's DC point by the large-L feedback of the OTA's cmrr bench; tests/test_comparator_tt.py compares its gain with benches/comparator/dc.sp's steepest slope at tt (within 2 dB). The rising slew's model takes the pair's split at the slew bench's 100 mV step, M5's square-law cut below saturation and M8's current raised by the kick on its bias line (triode_fraction, bias_kick; tests/test_comparator_slew.py), from a run of the slew bench that printed n1, nb and the drain currents at the three corners; make proof-comparator (commit cb6b85c) holds it within 30% (+25.7, +25.5, +12.4%; the first model was 39 to 56% high). The proof's miss stands on signoff/pending: the gain at ss_hot (3.95 dB over its 3 dB)
     - covered, with listed misses
   * - NR-4 two Icarus co-simulations in one deck; a shared supply in the energy
     - rtl/adc8_seq2.v holds two sequencers in one Verilog top, and benches/adc8/smoke.sp and benches/adc8/convert.sp each have one d_cosim instance and a VDD source per cell; tests/test_adc8_smoke.py runs the smoke deck on a behavioural stand-in of the cell (two conversions at once, each one's energy equal to vdd x idd x its en-high time within 0.1%); tests/test_adc8_second.py holds the transistor-level schematic's vhi energy at tt against vdd x the blocks' predicted idd x en's high time (0.449 against 0.522 nJ, 14% under, since the comparator draws 13.4 uA with its output low against 20.4 uA high; a 25% band that a factor of 2 either way fails), and the deck run once with the middle conversion on the same supply gave 0.729 nJ, 1.40 times the hand figure. make proof-adc8 (doc/reports/proof-adc8.md, commit 53fe568) holds the energy within 30% at the three corners (+15.8 to +21.3%). Energy on the extracted layout, make signoff-adc8 on commit 9d40964: 0.451, 0.391, 0.522 nJ at tt, ss_hot, ff_cold (at most 1)
     - covered
   * - NR-5 the 45-minute CI budget is asserted, not counted
     - counted in bash .ci/run on a clean clone of commit 9d40964 under `taskset -c 0,1` (2606 s in all; the README lists each step): ngspice runs per configuration, counted as the run.sp folders under build/signoff/NAME, each timed from its deck's writing to its log's last write (two at once on the two cores). ota, 546 s: loop 3 x 3.7 s, step 3 x 40.7 s, enable 3 x 91.1 s, supply, cmrr, psrr and noise 3 each x 0.9 to 1.3 s, offset 30 x 0.9 s; faults 311 s (cc_third 3 x 8.5 s, enable_open 3 x 169.7 s, the others rebuild and run make proof, check-tables or check-layout). comparator, 411 s: ramp 3 x 26.3 s, enable 3 x 13.4 s, levels 3 x 0.9 s, supply 3 x 0.6 s, offset 30 x 19.9 s (up to 55.2 s); the fault gm_half (make proof-comparator) 41 s. integrator, 30 s: ramp 33 x 1.2 s (the corners and 30 samples), enable 3 x 1.4 s, supply 3 x 0.9 s. adc8, 378 s: linearity 3 x 94.9 s (five cells a transient, up to 104.9 s), convert 33 x 13.7 s (one d_cosim conversion pair a run; the corners and 30 samples), supply 3 x 0.4 s. Outside CI (README): make adc8-histogram 128 transients x 28.3 s, make adc8-mc 301 x 13.7 s, make sizer-study 189 s
     - covered: 43.4 min of the 45 on 2 cores with all four configurations; nothing of the plan is left out of CI except the two adc8 sweeps and the whole sizer study (README)


Review of the first release's code
----------------------------------

.. list-table:: Review of the first release's code (commit b8fb7ba)
   :header-rows: 1
   :widths: 20 60 20

   * - finding
     - what covers it
     - state
   * - RV-1 the sizer's judge tested by one case (a min/max swap and the CMIR stops switched off left every test passing)
     - tests/test_size_judge.py: every judged row just past and just inside its margin at each corner, one corner past and one inside in both orders, the worse of two corners named, every row listed at once, garbled predictions refused; five mutants of the first judge (idd worst with min, slew worst with max, CMIR stops off, gain and PM worst with max) each failed tests there; the sizer issue replaced that judge and kept the tests
     - covered
   * - RV-2 the device tables' second simulation left out the columns the sizer reads and the passives
     - make check-tables (bowgm/char.py cross_check) at tt, L = 1 um and at ss_hot, L = 2 um: .op of the table's device (ID, gm, gds, lambda, Vt, ID at VSB = 0.3 V), .op of a W = 20 um, nf = 4 device (ID/(W/L)), .ac at 1 MHz (cgg, cgg_tot, cgd, cdd, cdg), a 15 um res_xhigh_po_0p35 and a 15 um MIM square against the passives' fit at tt and ss_hot; tests/test_char.py: a table with id_wl_a or id_vsb03_a halved, cgg_f, cgg_tot_f, cgd_f or cdg_f doubled, cdd_f halved, rsh or the MIM area doubled each fails naming the column
     - covered
   * - RV-3 layout/check.py's tests tried only the crudest cases
     - tests/test_layout_check.py with cases drawn by tests/cases/draw_layout_cases.py: centroids 20 nm and 11 nm off in x and in y fail naming the axis, 5 nm off passes; an n-well tap off the vdd label and an nmos source strap off vss fail their traces; scratch mutants (limit loosened 100 times, y ignored, the vdd trace's per-tap check skipped, the strap trace off) each failed a new test
     - covered
   * - RV-4 the study judged figures against the specification's limits
     - bowgm/study.py prints each figure beside its row's limit with no verdict; spec_limits and inside and their test are gone; tests/test_study.py::test_report_prints_limits_beside_the_figures_with_no_verdict and test_report_gives_the_ff_hot_power_down_current_and_its_run
     - covered
   * - RV-5 planted bugs outside tests/faults without saying so
     - tests/faults/eq-gm-closed-alone.patch, eq-zero-closed-alone.patch, eq-gm-closed-and-derive.patch and model_ignores_enable.patch, each opening with its deliberate-test-bug line, applied to copies by tests/test_equations_check.py and tests/test_views_model.py
     - covered
   * - RV-6 figures without their run, or stale
     - bowgm/stamp.py stamps the proof, mc, study, beyond and sizer-study reports and the signoff run with command, commit and uncommitted changes (tests/test_stamp.py); the datasheet takes the signoff run's stamp, its corners from the limits file, and fails on a missing or garbled figure (tests/test_datasheet.py); tests/test_views_model.py and the hand-sizing page name their runs
     - covered
   * - RV-7 within_abs untested; proof.agrees without a garbled case
     - tests/test_compare.py (within_abs, within_db, within_rel just inside and past in both orders, garbled values and limits); tests/test_size.py::test_proof_garbled_input_fails and test_proof_stops_on_a_garbled_simulation
     - covered
   * - RV-8 two documentation folders citing each other by file name
     - doc/ holds the datasheet, reports, images and this one review table; docs/ and its review table are gone
     - covered
   * - RV-9 the README's tool list, fixtures and repository table
     - README.md: tools with xschem, openvaf and PDK_ROOT, tests/fixtures/ (files from elsewhere, listed in its README), the repository table with views/, lef/, doc/ and .ci/, and what make and make check run with their times
     - covered
   * - RV-10 no table of the OTA beyond the specification
     - make beyond (bowgm/beyond.py): phase margin at 1, 2 and 3 pF, CMRR at vlo and vhi, ipd at ff 1.98 V 125 C on the extracted layout through signoff sim --at, into doc/reports/beyond-ota.md and the datasheet's section, figures only (tests/test_beyond.py)
     - covered

Review of the sizer
-------------------

.. list-table:: Review of the sizer as a tool
   :header-rows: 1
   :widths: 20 60 20

   * - finding
     - what covers it
     - state
   * - SZ-1 the phase-margin estimate optimistic by 4 to 41 deg (C1 was M5's gate only; the design step ignored C1; the proof never checked PM)
     - bowgm/twostage.py small_signal: C1 and C2 from the tables' capacitances (M5's gate with overlaps less its Cgd, M2's and M4's drains, M5's and M8's drains, the load, the wiring), Cc' = Cc + Cgd5, the loop gain as the lecture's transfer function with Rz (miller_rz_s1..s3), the mirror's pole and zero, the pair's right-half-plane zero (from the tables' cdg_f) and, in the follower, the pair's input capacitance on out; tests/test_size.py::test_phase_margin_against_the_nodal_solution_and_c1 (within 1 deg of a nodal solution; C1 doubled moves both by more than 3 deg); the proof's PM row (within 5 deg: make proof on commit 53fe568 gave -0.26 to -0.05 deg on the re-sized OTA at the three corners); the sizer study's worst PM deviation -6.8 deg
     - covered
   * - SZ-2 nothing searched: slew, idd and gain followed the fixed choices
     - bowgm/search.py: coordinate descent over the spec's [search] lists from five starts, each candidate at the least current (and for the OTA the Cc) that meets every row, then the quantised sizing from its own drawn sizes; tests/test_size.py::test_search_keeps_the_cheaper_of_two_candidates and test_quantised_choice_keeps_the_cheaper (both orders); the re-sized OTA signs off at 54.3 uA worst-corner supply against 72.4
     - covered
   * - SZ-3 the UGF spread 2.6 times between ss_hot and ff_cold with the resistor bias
     - each corner's currents predicted from RB and M6 at that corner; the search judges every row at every corner, so the worst PM and idd at ff_cold are met there; the spread itself stays (the bias topology is the plan's)
     - covered for the judging; the spread is the topology's
   * - SZ-4 the proof could not run on a design that misses a row
     - bowgm/sim.py outcome: a run that missed a row (signoff's exit 1 with every row measured) keeps its figures; a run with no figure fails; tests/test_sim.py on signoff's own outputs in tests/fixtures
     - covered
   * - SZ-5 the judge named only the first failing row; no hint for PM or idd; a bound quoted after margin
     - bowgm/size.py judge lists every failing row with its predicted value, the limit, the margin, the need and the choice that moves it; tests/test_size_judge.py::test_every_row_past_is_listed and test_two_rows_past_are_both_listed_in_both_orders
     - covered
   * - SZ-6 a new specification only by editing the locked file
     - python -m bowgm size NAME --limits FILE --spec FILE --out FILE; tests/test_size.py garbled, missing, unit-less, wrong-unit and nokit limits files; make sizer-study runs 13 limits files of the locked form (doc/reports/sizer-study.md)
     - covered
   * - SZ-7 Rz under the kit's smallest resistor
     - bowgm/kit.py reads the generators' smallest and largest W and L from Magic's sky130 device generators; every drawn size is checked and a candidate the kit cannot draw gives way to the next; resistors are drawn at least at the smallest length; tests/test_kit.py
     - covered


Defects of the second release
-----------------------------

.. list-table:: Defects filed against the second release
   :header-rows: 1
   :widths: 20 60 20

   * - finding
     - what covers it
     - state
   * - CX-1 comparator: delay spread at ss, 1.98 V, -40 C; output high level at ss, 1.62 V, 125 C, R and C low
     - make crossings-comparator judges both; three sizer attempts each failed (signoff/pending)
     - listed
   * - CX-2 OTA falling slew 2.99 V/us at ss, 1.62 V, -40 C, R and C high
     - the sizer's UGF margin, 25%, adds the current, and the sizer study then refuses pm65-2pf-5mhz (listed); make crossings-ota judges that crossing
     - covered
   * - DOC-1 the source that vstart needs is not named
     - the integrator's and adc8's pin tables and Conditions name a source of at most 20 kohm and the ramp_linearity failure above it
     - covered

The cases of round 2
--------------------

R2-1 A tap ring joined to vss only through the substrate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every p+ tap in the layout lands on the one substrate node in extraction, so a
ring or strap whose metal never reaches the vss rail still extracts onto vss.
A scratch copy of the first layout with M8's ring metal cut off the rail passed
DRC, LVS, extraction and the specification in ``signoff run``. The project's
``make check-layout`` now traces vss and vdd through li, metals, contacts and
vias only; a closed ring that stops short of the rail fails it
(``tests/test_layout_check.py::test_closed_unconnected_ring_fails_the_vss_trace``).

R2-2 A behavioural model that ignores enable passes a comparison run enabled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Gain, unity-gain frequency and slew are all measured with en high, so a model
without enable matches them. A copy of ``views/ota.va`` with its enable factor
held at 1 passed those and failed only the en 1-0-1 run: power-down output
0.9 V against 0.7 uV, enable-to-settle 0 against 0.32 us. The model comparison
(``tests/test_views_model.py``) now runs the en 1-0-1 bench and the open-loop
output limits beside loop and step, each with its tolerance.
