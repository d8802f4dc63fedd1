"""Benches at the study corners (architecture 2.4, design review DR-8).

    python -m bowgm study        (run from the project root; make study)

The specification names tt, ss_hot and ff_cold; the crossings ss 1.62 V -40 C (ss_cold) and
ff 1.62 V 125 C (ff_hot) of designs/ota/spec.toml are outside it. The sizer prints both CMIR bounds
there; this runs the benches loop, step, enable and supply there too, on the extracted layout,
so that the follower's step between vlo = 0.7 V and vhi = 1.1 V is simulated where the pair's
headroom is least. It judges nothing against the specification, whose limits hold at its own
corners: each figure is printed beside the limit of the specification's row, with no verdict
(signoff judges the figures against the limits, at the specification's corners), and the
power-down current at ff_hot, where leakage is greatest, is given as a figure under the table.

The extracted netlist is the one `signoff sim signoff/ota.toml loop --corner tt` (without
--schematic) simulated. The corner header is bowgm.spice's composition, with the operating
conditions (cload, vcm, vlo, vhi) of the specification, which are the same at every corner.
The same benches also run at tt with that composition on the same netlist, and loop and
supply there must agree with signoff's own tt figures (COMPOSITION): a header composed
differently from signoff's fails the study and writes no report. One run folder a worker,
one thread a run (bowgm.spice).
"""
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from bowgm import spice, stamp
from bowgm.compare import within_db, within_rel
from bowgm.char import workers
from bowgm.sim import SimError, sim
from bowgm.views import ViewError, extracted_copy

LIMITS = "signoff/ota.limits.toml"
SPECS = "designs/ota/spec.toml"
CONFIG = "signoff/ota.toml"
RUNS = Path("build/study")
REPORT = "doc/reports/study-ota.md"
COMMAND = "make study"

# Bench deck and the figures it prints (step prints slew_vus twice: the named edges are used).
BENCHES = {
    "loop": ["gain_db", "ugf_mhz", "pm_deg"],
    "step": ["slew_rise_vus", "slew_fall_vus", "overshoot_pct"],
    "enable": ["settle_us", "final_v"],
    "supply": ["idd_ua", "ipd_na"],
}
# Figure of a study run -> the specification row's figure whose limit is shown beside it.
ROW_FIGURE = {
    "loop.gain_db": "loop.gain_db", "loop.ugf_mhz": "loop.ugf_mhz", "loop.pm_deg": "loop.pm_deg",
    "step.slew_rise_vus": "step.slew_vus", "step.slew_fall_vus": "step.slew_vus",
    "enable.settle_us": "enable.settle_us", "supply.idd_ua": "supply.idd_ua",
    "supply.ipd_na": "supply.ipd_na",
}
# Own composition against signoff's at tt, same netlist: (figure, kind, tolerance).
COMPOSITION = [("loop.gain_db", "db", 0.05), ("loop.ugf_mhz", "rel", 0.005),
               ("loop.pm_deg", "rel", 0.005), ("supply.idd_ua", "rel", 0.005)]


class StudyError(Exception):
    """A study that cannot run: the message names the input or the run."""


def operating_params(limits):
    """The operating conditions shared by every corner of the specification; corners that
    differ in them make the study ask which to use, so that is an error."""
    seen = [c.get("params") for c in limits["corner"]]
    if not seen or any(p is None for p in seen):
        raise StudyError(f"{LIMITS}: a [[corner]] has no params")
    if any(p != seen[0] for p in seen):
        raise StudyError(f"{LIMITS}: the corners' params differ; the study corners cannot take one set")
    return dict(seen[0])


def study_corners(limits, study):
    """tt, then the study corners, each as a corner that bowgm.spice.header composes."""
    params = operating_params(limits)
    out = [spice.corner_of(limits, "tt")]
    for s in study:
        out.append({"name": s["name"], "process": s["process"], "vdd": s["vdd"], "temp": s["temp"],
                    "params": params})
    return out


def limit_texts(limits):
    """{figure: '>= MIN', '<= MAX' or both} of the specification's rows, to print beside the
    study's figures (no figure is judged against them here)."""
    out = {}
    for row in limits.get("spec", []):
        if "figure" not in row:
            raise StudyError(f"{LIMITS}: spec row {row.get('name')!r} names no figure")
        parts = [f"{word} {row[side]:g}" for side, word in (("min", ">="), ("max", "<=")) if side in row]
        if not parts:
            raise StudyError(f"{LIMITS}: spec row {row.get('name')!r} has neither min nor max")
        out[row["figure"]] = " ".join(parts)
    return out


def run_bench(job):
    """One bench at one corner on the netlist CELL: (job, figures)."""
    kit, corner, bench, cell, folder = job
    got = spice.run_deck(f"benches/ota/{bench}.sp", cell, folder, BENCHES[bench], kit, corner,
                         f"{bench} at {corner['name']} (study)")
    return job, {f"{bench}.{k}": v for k, v in got.items()}


def run_all(kit, corners, cell, folder):
    """Every bench of BENCHES at every corner, one run folder a worker, the longest transients
    first: {corner: {bench.name: value}}."""
    order = ["enable", "step", "loop", "supply"]
    jobs = [(kit, c, b, str(cell), str(Path(folder) / c["name"] / b)) for b in order for c in corners]
    out = {c["name"]: {} for c in corners}
    with ProcessPoolExecutor(workers()) as pool:
        for job, got in pool.map(run_bench, jobs):
            out[job[1]["name"]].update(got)
    return out


def composition_check(own, theirs):
    """(ok, text) for each COMPOSITION figure: own tt run against signoff's tt run."""
    out = []
    for name, kind, tol in COMPOSITION:
        if name not in own or name not in theirs:
            raise StudyError(f"composition check: no {name} in {'own' if name not in own else 'signoff'} run")
        what = f"{name} own header against signoff's at tt"
        if kind == "db":
            out.append(within_db(own[name], theirs[name], tol, what))
        else:
            out.append(within_rel(own[name], theirs[name], tol, what))
    return out


def signoff_tt():
    """signoff's tt figures for loop and supply (extracted layout), and a copy of the
    extracted netlist that the loop run simulated."""
    theirs = {}
    for bench in ("loop", "supply"):
        try:
            got = sim(bench, "tt", BENCHES[bench], config=CONFIG, schematic=False)
        except SimError as err:
            raise StudyError(f"signoff sim {bench} --corner tt: {err}") from None
        theirs.update({f"{bench}.{k}": v for k, v in got.items()})
        if bench == "loop":
            try:
                cell = extracted_copy(Path("."), RUNS / "ota.extracted.spice")
            except ViewError as err:
                raise StudyError(str(err)) from None
    return theirs, cell


def report(corners, figures, texts, checks, made):
    names = [f"{b}.{n}" for b, ns in BENCHES.items() for n in ns]
    out = ["<!-- generated by make study (python -m bowgm study); do not edit -->",
           "# Study corners: the benches at the crossings", "",
           "Benches loop, step, enable and supply on the extracted layout (the netlist of",
           "`signoff sim signoff/ota.toml loop --corner tt`), with the corner header of bowgm/spice.py",
           "and the specification's operating conditions. ss_cold and ff_hot are the study corners",
           "of designs/ota/spec.toml, outside the specification, whose limits hold at its own corners: each",
           "limit is printed beside the figures for information, and nothing here is judged against",
           "it. `make check` runs make study.", "",
           made, "",
           "| corner | process | vdd (V) | temp (C) |", "|---|---|---|---|"]
    for c in corners:
        out.append(f"| {c['name']} | {c['process']} | {c['vdd']:g} | {c['temp']:g} |")
    out += ["", "| figure | " + " | ".join(c["name"] for c in corners) + " | limit of the specification's row |",
            "|---|" + "---|" * (len(corners) + 1)]
    for n in names:
        text = texts[ROW_FIGURE[n]] if n in ROW_FIGURE else "-"
        vals = " | ".join(f"{figures[c['name']][n]:.4g}" for c in corners)
        out.append(f"| {n} | {vals} | {text} |")
    for c in corners:
        if c["name"] == "ff_hot":
            out += ["", f"Power-down current at ff_hot ({c['process']}, {c['vdd']:g} V, {c['temp']:g} C): "
                    f"supply.ipd_na = {figures['ff_hot']['supply.ipd_na']:.4g} nA."]
    out += ["", "Own header against signoff's at tt, on the same netlist:", ""]
    out += [f"- {'agrees' if ok else 'MISS'}: {text}" for ok, text in checks]
    return "\n".join(out) + "\n"


def main(argv=None):
    try:
        limits = spice.load_limits(LIMITS)
        study = spice.load_study(SPECS)
        if not study:
            raise StudyError(f"{SPECS}: no [[study]] corner")
        corners = study_corners(limits, study)
        texts = limit_texts(limits)
        missing = sorted(set(ROW_FIGURE.values()) - set(texts))
        if missing:
            raise StudyError(f"{LIMITS}: no spec row for {', '.join(missing)}")
        before = stamp.tree()
        shutil.rmtree(RUNS, ignore_errors=True)
        theirs, cell = signoff_tt()
        figures = run_all(limits["kit"], corners, cell, RUNS)
        checks = composition_check(figures["tt"], theirs)
        for ok, text in checks:
            print(f"study: {'agrees' if ok else 'MISS'} {text}")
        if not all(ok for ok, _ in checks):
            print("study: the own corner header does not reproduce signoff's tt figures; no report written")
            return 1
        for c in corners:
            for k, v in figures[c["name"]].items():
                print(f"study: {c['name']} {k} = {v:.6g}")
        made = stamp.line(COMMAND, before, stamp.tree())
        Path(REPORT).write_text(report(corners, figures, texts, checks, made))
        print(f"study: {REPORT} written")
        return 0
    except (StudyError, spice.SpiceError, stamp.StampError) as err:
        print(f"study: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
