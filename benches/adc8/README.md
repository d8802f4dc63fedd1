# Benches of adc8

The converter's transistor-level cell (`adc8 vdd vss vstart vin rst en cmp`) runs beside its
sequencer and counter, a behavioural Verilog model (rtl/adc8_seq.v; two of them in one top,
rtl/adc8_seq2.v), through ngspice's d_cosim and Icarus (the ivlng bridge). `make cosim`
compiles both into build/cosim/; a deck names `$ROOT/build/cosim/adc8_seq2` in its d_cosim
model line, which signoff links into the run's folder (ngspice lowers the case of that path).
One d_cosim instance a deck, and a VDD source per cell instance (design review NR-4). A log
that says "mismatched XSPICE/co-simulator input counts" is a failed run: the vvp file was not
found, the counter reads 0, and ngspice may hang after the warning.

## The count (rtl/adc8_seq.v)

Every step on a rising edge of the 50 MHz clock ({fclk}). A request (start rising) raises en;
WAKE = 50 periods (1.0 us) later rst falls: that edge is t0, edge 0. At each edge k = 1, 2, ...
after t0 cmp is sampled as a level; the code is the number of those edges at which cmp was
still low, so cmp rising between edge k and edge k+1 gives code k, and transition k (code k-1
to k) is the vin whose trip time is t0 + k/fclk. The conversion ends at the first edge that
sees cmp high, or at edge 256 with code 255 and the over-range flag; a cmp already high at t0
gives code 0 and the under-range flag at edge 1. At the end en falls, rst rises and done rises;
en is high for WAKE + k periods (k the deciding edge, 1 to 256), at most 6.12 us.
In the decks d_cosim's outputs follow the edge that sets them by its delay, 1 ns (convert.sp and
range.sp write it out), so rst begins to fall 1 ns after edge 0; linearity.sp lets rst fall the
same way, and both count from edge 0.

WAKE comes from the wake-up of the cells in the feasibility runs on the schematic (integrator
enable settle 0.2 to 0.4 us, comparator delay 20 to 27 ns; architecture 12.2 and 12.3). The
locked limits allow an integrator settle of up to 2 us and a comparator's of 1000 ns, so the
signed-off cells' own settle figures set the number (`iverilog -P adc8_seq2.WAKE=N`).

| deck or script | analysis | prints | method |
|---|---|---|---|
| smoke.sp | tran 8.2 us, steps at most 0.2 ns, one d_cosim instance (adc8_seq2) | code_a, done_a, over_a, under_a, time_a_us, en_a_us, energy_a_nj, and the same for b | two cells, xa at {vin_a} (default the middle of the span) and xb at {vin_b} (default vhi), each from its own VDD source; one request at 0.1 us; a 50 MHz d_osc clock; adc_bridge at vdd/2 into the Verilog, dac_bridge 0 / vdd with 1 ns edges out of it. code, done and flags read at the end; time: en rising through vdd/2 to done rising through vdd/2; en: en rising to en falling; energy: vdd times the charge from the cell's VDD source from en rising to en falling. An en that has not fallen by the end of the run leaves a failed measure, which voids the run |
| linearity.sp | tran, at most t0 + 5.25 us, steps at most 1 ns, stopped once the top cell trips | nothing itself (linearity.py prints) | seven cells x1 .. x7 at vin 0.69 to 1.11 V, 70 mV apart (a little past vlo and vhi, so both end transitions lie between two cells), one VDD source; en high from the start (the transient starts from the operating point, ramps held at vstart); t0 = 0.1 us is clock edge 0 and rst falls in all cells as the convert deck's sequencer lets it fall from that edge (d_cosim's 1 ns output delay, then vdd to 0 in 1 ns); trip: cmp's first rise through vdd/2 after t0; stops once cmp7 passes 0.6 vdd, else at t0 + 5.25 us (the slowest allowed slope, 0.084 V/us, reaches 1.11 V in 5.12 us, plus the comparator's 50 ns delay limit and a 5 mV start error). Writes trips.txt and ramps.txt (below) |
| convert.sp | tran, at most 8.2 us, steps at most 1 ns, stopped once both codes are held, one d_cosim instance (adc8_seq2, delay 1 ns) | time_us, en_us, energy_nj, code_hi, over_hi, under_hi, n_hi; code_mid, over_mid, under_mid, time_mid_us, en_mid_us, energy_mid_nj, n_mid | smoke.sp's form at xhi (vin = vhi) and xmid ((vlo + vhi)/2), each from its own VDD source; time, en and energy as in smoke.sp; code and flags read 0.3 ns after done crosses vdd/2; n: the trip as a count from edge 0 (1.5 ns before rst falls through vdd/2), judged by no row. Steps no longer than d_cosim's delay, so d_cosim never shortens a step it has run Icarus through (2 ns steps stopped 5 of 40 runs on "time reversal ... in Icarus Shim VPI"); a trip up to one step before an edge may count at the next edge (at most 0.05 LSB) |
| range.sp | as convert.sp | code, over, under, time_X_us, en_X_us for X = below, above | convert.sp at xbelow (vin = 0.6 V, under vstart: code 0, under, en high WAKE + 1 periods) and xabove (1.55 V, above vstart + 256 x 3.2 mV: code 255, over, en high WAKE + 256 periods); judged by no row, checked by tests/test_adc8_second.py at all three corners (design review NR-1) |
| supply.sp | op | ipd_na | en = 0, rst high (the state between conversions), vin at the middle of the span; the current into the cell's vdd pin, positive when drawn |
| linearity.py | post script of the linearity deck (written with the cell) | inl_lsb, dnl_lsb, code_vhi, lsb_mv; code_vlo, codes, lsb_line_mv, inl_k, dnl_k, delay_ns (one a cell), judged by no row; linearity.csv (k, vin_v, inl_lsb, dnl_lsb) | from trips.txt and ramps.txt in $SIGNOFF_DIR and $SIGNOFF_FCLK, $SIGNOFF_VLO, $SIGNOFF_VHI: each cell's delay is its trip time minus its ramp's crossing of its vin; between two cells the crossing is read on the upper cell's ramp and the delay is interpolated linearly; transition k where the trip time is edge k; INL and DNL of the codes between vlo and vhi against the line through the end transitions; its docstring gives the file formats and every rule. Its functions linearity and endpoint also serve the datasheet (the transfer, INL and DNL of the signoff run's folders) and make adc8-histogram |
| histogram.sp | tran, at most t0 + 5.25 us, steps at most 2 ns, stopped once the top cell trips; not a bench of signoff/adc8.toml | t0, trip_1 .. trip_8 | make adc8-histogram (bowgm/adc8_histogram.py) runs it once for each eight consecutive inputs of its sweep at tt, with `.param vin_1=...` to `vin_8=...` (rising) and the extracted cell: the linearity deck's form with eight cells and no ramps written; 2 ns steps, not 1 ns: the seven trips of the linearity deck's inputs at tt moved by at most 21 ps (0.001 of a period) and the transient took half the time (46 s against 93 s, one core). A cell's code is floor((trip - t0) fclk) |

## What the linearity deck writes in $SIGNOFF_DIR

Five or more cells in one transient, each at its own vin from vlo to vhi (the lowest at or
below vlo, the highest at or above vhi), rst falling in all as the convert deck's sequencer lets
it fall from clock edge 0 at t0 (d_cosim's output delay, 1 ns, then vdd to 0 in 1 ns), each ramp
past vhi.

- trips.txt, by `set numdgt=12` and `print t0 vin_1 trip_1 ... vin_n trip_n > trips.txt`:
  `name = value` lines; t0 (clock edge 0) in s, vin_i in V, trip_i the time cell i's cmp first rises
  through vdd/2 after t0, in s (a plot's name before a dot, as in tran1.trip_1, is dropped).
- ramps.txt, by `set wr_singlescale`, `set wr_vecnames` and `wrdata ramps.txt v(x1.NET) ...
  v(xn.NET)`: a header line starting with `time`, then one row a time point, the cells'
  inner ramp nets in the order 1 .. n, probed as in the schematic; under a layout fault
  signoff reaches only nets labelled in the cell's top level, so the layout should label it.

tests/cases/adc8-linearity-standin.sp writes both files in this form on the stand-in.

## Tests

- tests/test_adc8_seq.py: the Icarus benches rtl/tb_adc8_seq.v (twelve conversions: codes
  100, 99 and 100 1 ns either side of edge 100, 1, 0, 0 with under, 254, 255, 255 with over
  for cmp never rising and for cmp rising after edge 256, a glitch of cmp ignored, a second
  request ignored; the times of en, rst and done; a request held high starts one conversion;
  at WAKE = 50, 1 and 7) and rtl/tb_adc8_seq2.v (two sequencers, one request); two planted bugs
  (tests/faults/adc8_seq_off_by_one.patch, adc8_seq_no_end.patch) must be caught.
- tests/test_adc8_linearity.py: the post script on synthetic files (tests/cases/linearity_cases.py):
  a straight ramp with a constant delay (INL = DNL = 0), bows of either sign against the hand
  INL and DNL of a parabola against its chord, one lost clock edge (DNL = 1 - 2/(N + 1) over N
  codes), a tent in the delay at the middle cell (INL = the tent's height in periods), unequal
  errors in both orders and signs, each row's figure just either side of its limit, and missing,
  garbled or cut files, a missing variable, too few cells, cells that do not span the input
  range, a ramp that never reaches vhi, a trip before t0 and a falling transfer, each of which
  must fail naming the file or the cell.
- tests/test_adc8_histogram.py and tests/test_adc8_mc.py: make adc8-histogram's and make adc8-mc's arithmetic on
  hand cases (the sweep and its runs, a run's log, the histogram's DNL and missing codes, transitions between
  neighbouring inputs, the rows just either side of their limits; samples read back, their statistics, the
  stretch row), each missing or garbled input failing; no ngspice.
- tests/test_datasheet_adc8.py: the datasheet's conversion section (ENOB and Walden's figure on hand transfers,
  the recomputed figures against the signoff run's rows) and adc8's [datasheet] table.
- tests/test_adc8_smoke.py: smoke.sp on the behavioural stand-in tests/cases/adc8-standin.sp
  in plain ngspice: the hand codes at the middle of the span and vhi (94 and 181 at 0.116
  V/us), the under- and over-range cases at 0.6 V and 1.55 V (en falling after 1.02 us and
  6.12 us, the flags set), energy = vdd x idd x en-high time, the codes 0.3 LSB either side of
  transition 100 of the linearity form's transfer (the stand-in's linearity deck through
  linearity.py) and its code of vhi, and a run without its vvp file, which must fail on the
  "mismatched" warning.
- tests/test_adc8_second.py: signoff sim on the real cell's schematic (build/adc8/adc8.spice and
  build/cosim/adc8_seq2, made by make pytest): at tt the convert codes of vhi and of the middle of
  the span equal the codes of the linearity bench's transfer (linearity.csv) at the same vin,
  and each conversion's count n lies within 0.02 periods of the transfer's; the vhi conversion's
  energy within 25% of vdd x (the integrator's + the comparator's predicted idd) x en's high time
  (a factor of 2, or a supply shared with the other cell, falls outside); range.sp at tt, ss_hot
  and ff_cold (codes 0 and 255, the flags, en high WAKE + 1 and WAKE + 256 periods, within 8 us).
  About 40 s in all.
