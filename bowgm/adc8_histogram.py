"""make adc8-histogram: adc8's code histogram at tt over a dense sweep of vin (architecture 12.4
and 12.6: a longer sweep that CI leaves out).

POINTS inputs spread evenly over the span, vin_j = vlo + (j + 1/2)(vhi - vlo)/POINTS (none on
vlo or vhi), each converted by a cell of its own on the extracted layout (`signoff extract
signoff/adc8.toml adc8`, the netlist signoff judges): benches/adc8/histogram.sp holds CELLS
cells in one transient, and runs once for each CELLS consecutive inputs (a run folder each,
JOBS at once). Each cell's code is floor(n), n = (trip - t0) fclk, the count of the clock
edges after t0 at which its cmp was still low (rtl/adc8_seq.v).

The figures (doc/reports/histogram-adc8.md and doc/img/adc8-histogram.png):
- the codes hit, from the code of the lowest input to that of the highest, and any code
  between them that no input hit (a missing code);
- the histogram's DNL: hits of code k over the mean hits of the codes between the two end
  codes (the sweep covers the end codes only in part), less 1; its resolution is one hit,
  1/(mean hits) LSB, so it shows a missing or doubled code, not the rows' 0.25 LSB;
- INL and DNL from transitions located between neighbouring inputs: transition k is the vin
  where n = k, linear in vin between the two inputs whose n bracket k, run through the
  endpoint line of the linearity bench's post script (benches/adc8/linearity.py, endpoint);
  printed beside the limits of the inl and dnl rows of signoff/adc8.limits.toml with no verdict
  (judging the rows is signoff's), as a second computation of
  the linearity bench's figures at tt (which interpolate the comparator's delay between seven
  cells).

The figures decide no exit status: once the report is written the target ends with 0. A run that fails,
a cell without its trip, a trip at or before t0, a count that does not rise from one input to
the next, and a sweep that is not a whole number of runs fail before any report is written.
"""
import argparse
import bisect
import math
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bowgm import spice, stamp
from bowgm.blocks.adc8 import linearity_module
from bowgm.sim import SimError, parse_results, require

POINTS = 1024
CELLS = 8          # cells of benches/adc8/histogram.sp
JOBS = 2
CORNER = "tt"
DECK = "benches/adc8/histogram.sp"
LIMITS = "signoff/adc8.limits.toml"
CONFIG = "signoff/adc8.toml"
FOLDER = Path("build/adc8-histogram")
REPORT = Path("doc/reports/histogram-adc8.md")
IMAGE = Path("doc/img/adc8-histogram.png")
CODES = 256
# the least mean of hits a code between the end codes: with fewer inputs than two a code, codes
# go unhit between two inputs whatever the converter does
MIN_MEAN_HITS = 2.0


class HistogramError(Exception):
    pass


def sweep(vlo, vhi, points):
    """POINTS inputs spread evenly over [vlo, vhi], each in the middle of its share."""
    if points < 2 or not vlo < vhi:
        raise HistogramError(f"a sweep of {points} points from {vlo:g} to {vhi:g} V")
    return [vlo + (j + 0.5) * (vhi - vlo) / points for j in range(points)]


def groups(vins, cells=CELLS):
    """The inputs in runs of CELLS consecutive ones; a sweep that is not a whole number of runs fails."""
    if len(vins) % cells:
        raise HistogramError(f"{len(vins)} points are not a whole number of runs of {cells} cells")
    return [vins[i:i + cells] for i in range(0, len(vins), cells)]


def params(vins):
    """The deck's inputs as .param lines, vin_1 .. vin_n (rising: the deck stops on the last cell)."""
    if any(b <= a for a, b in zip(vins, vins[1:])):
        raise HistogramError("a run's inputs must rise from cell 1 to the last")
    return "".join(f".param vin_{i}={v:.9f}\n" for i, v in enumerate(vins, 1))


def read_trips(text, where, cells=CELLS):
    """t0 and the trips of cells 1 .. CELLS from a run's log; a missing or garbled value, or a
    trip at or before t0, fails naming the log."""
    names = ["t0"] + [f"trip_{i}" for i in range(1, cells + 1)]
    try:
        got = require(parse_results(text, where), names, where)
    except SimError as err:
        raise HistogramError(str(err)) from None
    t0 = got["t0"]
    trips = [got[f"trip_{i}"] for i in range(1, cells + 1)]
    for i, trip in enumerate(trips, 1):
        if not trip > t0:
            raise HistogramError(f"{where}: cell {i} tripped at {trip:g} s, not after t0 = {t0:g} s")
    return t0, trips


def code_of(n):
    """The counter's code of a count n: floor(n) held within 0 .. 255."""
    return min(max(math.floor(n), 0), CODES - 1)


def counts(t0, trips, fclk):
    """n = (trip - t0) fclk of each cell, and its code (code_of)."""
    ns = [(trip - t0) * fclk for trip in trips]
    return ns, [code_of(n) for n in ns]


def histogram(codes):
    """The codes hit, from the lowest to the highest: {first, last, hits {code: count}, missing
    [codes between with no hit], mean (hits a code between the end codes), dnl {code: hits/mean
    - 1} over the codes between the end codes, worst (the code of the largest |DNL|, the lower
    one where two are equal), resolution (1/mean)}. Fewer than three codes, and a mean under
    MIN_MEAN_HITS, fail."""
    if not codes:
        raise HistogramError("no codes")
    first, last = min(codes), max(codes)
    if last - first < 2:
        raise HistogramError(f"codes {first} to {last}: no code between the end codes")
    hits = {k: 0 for k in range(first, last + 1)}
    for c in codes:
        hits[c] += 1
    inner = range(first + 1, last)
    mean = sum(hits[k] for k in inner) / len(inner)
    if mean < MIN_MEAN_HITS:
        raise HistogramError(f"{mean:.4g} inputs a code between codes {first} and {last}: a histogram needs "
                             f"{MIN_MEAN_HITS:g} or more (a denser sweep)")
    dnl = {k: hits[k] / mean - 1 for k in inner}
    worst = max(dnl, key=lambda k: (abs(dnl[k]), -k))
    return {"first": first, "last": last, "hits": hits, "missing": [k for k in inner if hits[k] == 0],
            "mean": mean, "dnl": dnl, "worst": worst, "resolution": 1 / mean}


def transitions(vins, ns):
    """{k: vin} of each whole k that the counts pass, linear in vin between the two inputs whose
    counts bracket k. The counts must rise from each input to the next (a fall or a tie fails
    naming the inputs)."""
    for (va, na), (vb, nb) in zip(zip(vins, ns), zip(vins[1:], ns[1:])):
        if not (vb > va and nb > na):
            raise HistogramError(f"the count does not rise from vin = {va:.6f} V (n = {na:.5f}) "
                                 f"to {vb:.6f} V (n = {nb:.5f})")
    v = {}
    for k in range(math.floor(ns[0]) + 1, math.floor(ns[-1]) + 1):
        j = bisect.bisect_left(ns, k)
        v[k] = vins[j - 1] + (k - ns[j - 1]) * (vins[j] - vins[j - 1]) / (ns[j] - ns[j - 1])
    return v


def beside_rows(inl, dnl, limits):
    """INL and DNL (largest magnitudes, LSB), each beside the limit of its row in LIMITS, with
    no verdict: the report's lines."""
    rows = {r["name"]: r for r in limits["spec"]}
    lines = []
    for name, got in (("inl", inl), ("dnl", dnl)):
        try:
            limit = rows[name]["max"]
        except KeyError:
            raise HistogramError(f"{LIMITS}: no row {name} with a max") from None
        lines.append(f"{name}: {got:.4f} LSB; the row's limit: at most {limit:g} LSB")
    return lines


def run_all(extracted, corner, limits, vins, jobs, folder=FOLDER):
    """Each run of the sweep (a folder each, JOBS at once): ([n], [wall s a run])."""
    head = spice.header(limits["kit"], corner) + f".include {extracted}\n"
    body = spice.deck_body(DECK)
    runs = groups(vins)

    def one(i):
        group = runs[i]
        got = spice.run(Path(folder) / f"run_{i + 1:03d}", f"adc8 histogram: run {i + 1} of {len(runs)}",
                        head + params(group), body)
        log = Path(folder) / f"run_{i + 1:03d}" / "run.log"
        t0, trips = read_trips(log.read_text(errors="replace"), str(log))
        return counts(t0, trips, corner["params"]["fclk"])[0], got["wall_s"]

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(one, range(len(runs))))
    return [n for ns, _ in done for n in ns], [wall for _, wall in done]


def plot(h, image=IMAGE, title=""):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    ks = sorted(h["hits"])
    fig, ax = plt.subplots(figsize=(6, 2.8), dpi=90)
    ax.bar(ks, [h["hits"][k] for k in ks], width=1.0, color="tab:blue")
    ax.axhline(h["mean"], color="grey", lw=0.8, ls="--", label=f"mean {h['mean']:.2f} hits a code")
    ax.set_xlabel("code")
    ax.set_ylabel("hits")
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=7, loc="lower center")
    fig.tight_layout()
    Path(image).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(image, metadata={"Software": None})
    plt.close(fig)


def report(made, points, jobs, walls, total_s, h, v, lin, beside, vlo, vhi):
    lsb_line, inl, dnl, inl_k, dnl_k = lin
    hist_worst = h["dnl"][h["worst"]]
    runs = len(walls)
    lines = ["<!-- generated by make adc8-histogram (python -m bowgm adc8-histogram); do not edit -->",
             "# adc8: code histogram at tt", "",
             f"{points} inputs spread evenly over vlo {vlo:g} V to vhi {vhi:g} V, vin_j = vlo + (j + 1/2) x "
             f"{(vhi - vlo) / points * 1e3:.4g} mV, each converted by a cell of its own on the extracted layout "
             f"(`signoff extract {CONFIG} adc8`) at tt: {runs} transients of benches/adc8/histogram.sp with "
             f"{CELLS} cells each (bowgm/adc8_histogram.py). A cell's code is floor((trip - t0) fclk). "
             "Not run by CI (`make check`): make adc8-histogram.", "", made, "",
             f"Time: {runs} runs x {CELLS} cells, {sum(walls) / runs:.1f} s a run on average (least "
             f"{min(walls):.1f} s, run {walls.index(min(walls)) + 1}; longest {max(walls):.1f} s, run "
             f"{walls.index(max(walls)) + 1}; run i holds inputs {CELLS}(i - 1) + 1 to {CELLS}i, rising), "
             f"{jobs} at once: {total_s:.0f} s in all, with the extraction.", "",
             "## Codes hit", "",
             "| figure | value |", "|---|---|",
             f"| codes hit | {h['first']} to {h['last']}, {sum(1 for c in h['hits'].values() if c)} codes |",
             f"| missing codes between them | {', '.join(map(str, h['missing'])) or 'none'} |",
             f"| mean hits a code (codes {h['first'] + 1} to {h['last'] - 1}) | {h['mean']:.3f} |",
             f"| least, most hits (same codes) | {min(h['hits'][k] for k in h['dnl'])}, "
             f"{max(h['hits'][k] for k in h['dnl'])} |",
             f"| histogram DNL, largest magnitude | {abs(hist_worst):.3f} LSB at code {h['worst']} |",
             f"| its resolution, one hit | {h['resolution']:.3f} LSB |", "",
             "The end codes are left out of the histogram's DNL: the sweep covers them only in part. With "
             f"{h['mean']:.2f} inputs a code, one hit more or less is {h['resolution']:.2f} LSB: the histogram "
             "shows whether every code is hit, not DNL at the rows' 0.25 LSB; the transitions below do.", "",
             f"![hits per code](../img/{IMAGE.name})", "",
             "## Transitions between neighbouring inputs", "",
             "Transition k is the vin where n = k, linear in vin between the two inputs whose counts bracket k "
             "(each input's own trip: no delay is interpolated between cells); INL and DNL against the line "
             "through the end transitions (endpoint of benches/adc8/linearity.py), beside the limits of the rows of "
             f"{LIMITS}:", "",
             "| figure | value |", "|---|---|",
             f"| transitions | {min(v)} to {max(v)} ({max(v) - min(v)} codes) |",
             f"| LSB of the line (mV) | {lsb_line * 1e3:.5g} |",
             f"| INL, largest magnitude (LSB) | {abs(inl[inl_k]):.4f} at transition {inl_k} |",
             f"| DNL, largest magnitude (LSB) | {abs(dnl[dnl_k]):.4f} at code {dnl_k} |", ""]
    lines += [f"- {line}" for line in beside]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m bowgm adc8-histogram")
    parser.add_argument("--points", type=int, default=POINTS)
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv[1:])
    start = time.monotonic()
    try:
        before = stamp.tree()
        limits = spice.load_limits(LIMITS)
        corner = spice.corner_of(limits, CORNER)
        p = corner["params"]
        vins = sweep(p["vlo"], p["vhi"], args.points)
        groups(vins)
        extracted = Path("build/extracted/adc8.spice").resolve()
        extracted.unlink(missing_ok=True)
        done = subprocess.run(["signoff", "extract", CONFIG, "adc8"], capture_output=True, text=True)
        if done.returncode != 0 or not extracted.is_file():
            raise HistogramError(f"signoff extract failed: {done.stdout[-300:]}{done.stderr[-300:]}")
        ns, walls = run_all(extracted, corner, limits, vins, args.jobs)
        codes = [code_of(n) for n in ns]
        h = histogram(codes)
        v = transitions(vins, ns)
        lin = linearity_module()
        try:
            result = lin.endpoint(v)
        except lin.LinearityError as err:
            raise HistogramError(str(err)) from None
        beside = beside_rows(abs(result[1][result[3]]), abs(result[2][result[4]]), limits)
        total = time.monotonic() - start
        made = stamp.line(f"make adc8-histogram (python -m bowgm adc8-histogram --points {args.points} "
                          f"--jobs {args.jobs})", before, stamp.tree())
        plot(h, IMAGE, f"hits per code, {args.points} inputs from vlo to vhi, tt, extracted layout")
        REPORT.write_text(report(made, args.points, args.jobs, walls, total, h, v, result, beside, p["vlo"], p["vhi"]))
    except (HistogramError, spice.SpiceError, stamp.StampError, OSError, ValueError) as err:
        print(f"adc8-histogram: {err}", file=sys.stderr)
        return 1
    print(f"adc8-histogram: {REPORT} written; codes {h['first']} to {h['last']}, {len(h['missing'])} missing; "
          f"{'; '.join(beside)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
