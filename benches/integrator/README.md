# Benches of the integrator

Plain ngspice decks with a title line. Each instantiates `integrator` by name
(`xint vdd 0 vstart rst out en integrator`), feeds it from {vdd}, loads out with {cload}, reads
{vstart} (and {vlo}, {vhi}), and echoes "name = number" in the unit its name ends with. No deck
holds a corner value, a model path or the netlist: signoff supplies them. The figures are the
ones that the `about` texts of the specification (signoff/integrator.limits.toml) define. Time
points are at most 5 ns apart in every transient. The deck's node vstart is also a vector of each
analysis, so the control blocks read the parameters under other names (vstart_v, t0_s, ...).

| deck | analysis | prints | method |
|---|---|---|---|
| ramp.sp | tran, stopped just past vhi (at most 7 us) | nothing itself; ramp_fit.py prints slope_vus, nonlin_mv, start_mv, offset_mv | en high from the start; rst high until t0 = 1 us, falling in 1 ns with its middle at t0 (the transient starts from the operating point, out held at vstart); the run stops at the first time point past vhi + 10 mV, else at t0 + 6 us (the slowest allowed slope, 0.084 V/us, needs 5.0 us from vstart to vhi, so a ramp down to 0.07 V/us still gives its own failing slope). The deck writes ramp_out.txt (wrdata: time, v(out)) and ramp_par.txt (t0_s, vstart_v, vlo_v, vhi_v) in its run folder |
| ramp_fit.py | post script of ramp.sp | slope_vus, nonlin_mv, start_mv, offset_mv | window: from the first time point after t0 at or above vlo to the last one before out first passes vhi; least-squares line through those points (each weighing the same); slope in V/us; nonlin the largest distance of out from the line in the window; offset = line(t0) - vstart, signed; start = its magnitude. Fails with no figure (exit 1, naming the file) on a missing, empty or garbled file, a time column that does not rise, a run that does not cover t0, a ramp that never reaches vlo after t0 or never passes vhi, or fewer than 50 points in the window (the deck gives 500 or more at slopes up to 0.160 V/us). Where signoff sets SIGNOFF_VSTART, SIGNOFF_VLO, SIGNOFF_VHI they must equal ramp_par.txt's values |
| enable.sp | tran, 7 us | settle_us, vend_v | rst high throughout; en low from the start (power-down operating point), rising at 1 us in 1 ns; settle: the last time out enters the band vstart +- 1% after the edge (linear between time points), from the edge; 0 if out is never outside it after the edge; 6 (the window after the edge, 3 x the limit) where out ends the window outside the band, as for a dead output; vend_v: out at the end, judged by no row |
| supply.sp | tran 3.5 us, then op | idd_ua, ipd_na | idd: en high, rst falling at t0 = 1 us as in ramp.sp; the average current over t0 + 0.5 us to t0 + 2.5 us (trapezoid sum over the steps inside the window over their length). At every allowed slope (0.084 to 0.160 V/us) with a start error within 5 mV, out passes vlo before t0 + 0.30 us and vhi after t0 + 2.59 us, so the window lies in the ramp between vlo and vhi, clear of rst's edge; an average rather than one time point, so that a step's ripple does not set it. ipd: en = 0, rst high (the state between conversions), op. The current is the one into the cell's vdd pin, positive when drawn |

Two decks serve make study-integrator (bowgm/study_integrator.py) and no row of the
specification; signoff's configuration does not name them. They read device quantities by the
schematic's instance names, so they run on the integrator's schematic (which holds the ota
subcircuit), through bowgm/spice.py's run folders and corner header:

| deck | analysis | prints | method |
|---|---|---|---|
| headroom.sp | op | vtail_v, vds7_v, vdsat7_v, headroom7_mv, id7_ua, vout_v | the integrator in reset (rst and en high), so out = x = vstart and the OTA's inputs sit at vstart; M7 (xint.xxota.xm7, the tail sink): Vds, the model's Vdsat, and the headroom Vds - Vdsat in mV; the tail node v(xint.xxota.tail), M7's current, out |
| ota_gain.sp | op, then two ac runs 1 to 10 Hz | vout_v, gain_db | the subcircuit ota alone as a follower with inp at {vstart}, the loop broken by a probe between out and inn and measured by double injection as benches/ota/loop.sp does; gain_db is the loop gain at 1 Hz, the open-loop DC gain (beta = 1); vout_v the operating point of out |

The study runs them with {vstart} at the ramp's start (0.68 V) and, for context, at the OTA's
specification's vcm; tests/test_study_integrator.py runs both at tt on the schematic and the
headroom deck on an integrator without the OTA, which must fail.

The rows each figure feeds: ramp_slope (slope_vus), ramp_linearity (nonlin_mv), start_error
(start_mv), start_sigma (offset_mv over signoff's 30 mismatch samples at tt, stretch),
enable_settle (settle_us), supply_current (idd_ua), powerdown_current (ipd_na, stretch). In
the configuration the ramp bench carries the script as its post:

    [[bench]]
    name = "ramp"
    deck = "benches/integrator/ramp.sp"
    post = "python3 benches/integrator/ramp_fit.py"

ramp_fit.py uses only Python's standard library, so it runs under the system's python3 that
signoff calls. The window's ends lie on time points, up to one 5 ns step inside the vlo and vhi
crossings: on a bowed ramp that shortens the window by at most 10 ns in 2.6 to 5 us, and the bow's
distance (which goes as the window's length squared) by at most 0.8%.

The measurements are tested in tests/test_integrator_benches.py, whose docstring gives the hand
figures: ramp_fit.py on synthetic runs (tests/cases/ramp_cases.py writes them at test time: a
straight ramp with start errors of 0, +4.9, +5.1 and -5.1 mV, slopes either side of 0.084 and
0.160 V/us, parabolas whose bow is 0.29, 0.31 and 1 mV of either sign, two single-point errors
of unequal size in both orders, a slow, a dead and a flat ramp, 50 and 49 points in the window,
and missing, empty and garbled files); and the decks on behavioural stand-ins
(tests/cases/int-*.sp, no kit models: an ideal integrator of known slope, start offset, settling
time constant and currents, one whose ramp bows by a known curvature, one whose out is dead at 0 V,
and one without its en port), with ramp_fit.py run after the ramp deck as signoff runs it.
