# Benches of the comparator

Plain ngspice decks with a title line. Each instantiates `comparator` by name
(`xcmp vdd 0 inp inn out en comparator`), feeds it from {vdd}, loads out with {cload}, reads
{vlo}, {vhi}, {slope} and {vod}, and echoes "name = number" in the unit its name ends with.
No deck holds a corner value, a model path or the netlist: signoff supplies them. The figures
are the ones that the `about` texts of the specification (signoff/comparator.limits.toml)
define; the middle of the span is (vlo + vhi)/2; inn is the held input (the converter's vin),
inp the moving one (its ramp).

| deck | analysis | prints | method |
|---|---|---|---|
| ramp.sp | tran twice (inn at vlo, then at vhi), 4.01 us, steps at most 1 ns | delay_ns, transitions (vlo run), delay_ns, transitions (vhi run), spread_ns | en high from the start; inp = inn - 30 mV, then rising at {slope}, crossing inn at tx = 2 us; window tx - 1 us to tx + 2 us. delay: first upward crossing of vdd/2 by out in the window minus tx (negative if out rises before tx), 2000 where out does not rise in the window; transitions: crossings of vdd/2 either way in the window; spread: larger delay minus smaller, 2000 where either run did not rise |
| levels.sp | op four times | out_high_vlo_v, out_low_vlo_v, out_high_vhi_v, out_low_vhi_v, margin_v | inn at vlo, then vhi; inp = inn + vod (out should be high), inn - vod (low); margin = least of (out - 0.9 vdd) and (0.1 vdd - out) |
| enable.sp | tran, 4 us, steps at most 1 ns | settle_ns, vpd_v | inn at the middle, inp = inn + vod; en low from the start, rising at 1 us in 1 ns; settle: last upward crossing of 0.9 vdd after the edge, from the edge (0 if out never falls below it), 3000 (the window) where out ends below 0.9 vdd; vpd_v: highest out before the edge, judged by no row |
| supply.sp | op twice | idd_ua (en = vdd), ipd_na (en = 0) | inn at the middle, inp = inn + vod; current into the cell's vdd pin, positive when drawn |
| offset.sp | dc twice | vos_mv | inn at the middle, inp swept: +-50 mV in 1 mV steps, then +-1 mV about the trip in 10 uV steps; vos = v(inp) - v(inn) where out first crosses vdd/2 upward (positive: inp must exceed inn by it). signoff runs it over 30 fixed-seed mismatch samples for the sigma. No upward crossing: an error line and no figure, so the run is void |

Decks that no row reads (signoff run leaves them out):

| deck | analysis | prints | method |
|---|---|---|---|
| op.sp | op | i6_ua, i7_ua, i8_ua, idd_ua | the supply bench's enabled state; the drain currents of M6, M7 and M8 (device readouts of schematic instances, so --schematic only); used by tests/test_comparator_tt.py (idd against the branch sum) |
| delay_plot.sp | tran, a run a point | inn_v and ramp_delay_ns five times, then overdrive_mv and step_delay_ns six times | the datasheet's plots (python -m bowgm datasheet comparator, tt, extracted netlist). The ramp bench's run and delay at inn = vlo to vhi in four equal steps; then inn at the middle, inp held 30 mV below it and stepped in 0.1 ns at 100 ns to inn + 1, 2, 5, 10, 20, 50 mV, the delay from inp crossing inn on the edge to out's first upward crossing of vdd/2 (time points at most 0.1 ns apart); 2000 where out does not rise in the window |

The rows each figure feeds: ramp_delay (each delay_ns), delay_spread, single_transition (each
transitions), output_levels, enable_settle, supply_current, powerdown_current (stretch),
offset_sigma (stretch). Crossing times are linear between time points; delays are rounded to
1 ps and offsets to 0.1 uV, below the decks' resolution.

The measurements are tested on behavioural stand-ins (tests/cases/cmp-*.sp, no kit models) in
tests/test_comparator_benches.py: an RC output of known time constant (delay R cload ln 2,
settle R cload ln 10, each just under and just over its limit, the spread just under and just
over 4 ns in both orders), an output that rises, falls back and rises again on waking (settle
from the last rise), an offset's shift of the delay (offset over slope), a chattering
output (3 transitions), a stuck-low and an inverted output (the failing figures above), set
output levels (each of the four margins 1 mV either side of 0, at tt and ss_hot), a known
offset of either sign, a known supply current in each state, and a missing cell and a cell
without en (the run fails).
delay_plot.sp's measurements are tested there too: the RC stand-in's delay R(inn) cload ln 2
at the five values of inn and R(middle) cload ln 2 after every step, an offset just under and
just over the 2 mV step (the 1 and 2 mV steps print the window where they do not decide), and
a stuck-low output (every point at the window).
