"""The proof run (bowgm proof): the sizer's equations against ngspice (architecture 5.3).

For each corner of the specification, the predictions are recomputed from the equations, the
device tables and the committed sizes (designs/ota/ota.sizing.json; stored predictions are
never read), and the schematic built from those sizes runs the loop, step and supply benches
through `signoff sim signoff/ota.toml BENCH --schematic --corner NAME` (one source of corners,
models and parameters). Agreement: gain within 3 dB, the predicted unity-gain crossover
against the probe's unity-gain frequency within 30%, the predicted phase margin against the
probe's within 5 deg, each slew edge against its own prediction within 30%, the supply current
within 10%. A row that the run misses against the specification still gives its figure, which
is compared; a run that gives no figure fails the proof.

A miss that signoff/pending lists as `proof:ota:FIGURE:CORNER` is printed and allowed; an
unlisted miss, and a listed row that now agrees, fail the run. Report: doc/reports/proof-ota.md.
"""
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bowgm import size, stamp
from bowgm.sim import SimError, sim
from bowgm.sizing import SizingError, load_sizing
from bowgm.spice import SpiceError, load_limits

SIZING = "designs/ota/ota.sizing.json"
BUILT = "build/ota/ota.sizing.json"
LIMITS = "signoff/ota.limits.toml"
PENDING = "signoff/pending"
REPORT = "doc/reports/proof-ota.md"
COMMAND = "make proof"
# figure: (bench, simulated name, predicted name, kind, tolerance)
FIGURES = {
    "gain_db": ("loop", "gain_db", "gain_db", "db", 3.0),
    "ugf_mhz": ("loop", "ugf_mhz", "ugf_mhz", "rel", 0.30),
    "pm_deg": ("loop", "pm_deg", "pm_deg", "deg", 5.0),
    "slew_rise_vus": ("step", "slew_rise_vus", "slew_rise_vus", "rel", 0.30),
    "slew_fall_vus": ("step", "slew_fall_vus", "slew_fall_vus", "rel", 0.30),
    "idd_ua": ("supply", "idd_ua", "idd_ua", "rel", 0.10),
}


class ProofError(Exception):
    pass


def agrees(kind, predicted, simulated, tol):
    """(ok, deviation text): kinds "db" and "deg" by difference, "rel" relative to the simulation.
    A value that is not a finite number, a negative limit, a zero simulation for "rel" and
    any other kind raise ProofError: a garbled figure never agrees."""
    for what, value in (("predicted", predicted), ("simulated", simulated), ("limit", tol)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ProofError(f"{what} {value!r} is not a finite number")
    if tol < 0:
        raise ProofError(f"limit {tol!r} is negative")
    if kind in ("db", "deg"):
        diff = predicted - simulated
        unit = "dB" if kind == "db" else "deg"
        return abs(diff) <= tol, f"{diff:+.2f} {unit} (limit {tol:g} {unit})"
    if kind != "rel":
        raise ProofError(f"kind {kind!r} is neither db, deg nor rel")
    if simulated == 0:
        raise ProofError("simulated 0: no deviation relative to it")
    rel = (predicted - simulated) / simulated
    return abs(rel) <= tol, f"{100 * rel:+.1f}% (limit {100 * tol:g}%)"


def listed_misses(path=PENDING):
    rows = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith("proof:ota:"):
            rows[line.split()[0]] = line
    return rows


def run_proof(root="."):
    root = Path(root)
    try:
        sizing = load_sizing(root / SIZING)
        built = load_sizing(root / BUILT)
    except SizingError as err:
        raise ProofError(str(err)) from None
    if built["devices"] != sizing["devices"]:
        raise ProofError(f"{BUILT} differs from {SIZING}: the schematic is not built from the committed sizes")
    if not (root / "build" / "ota" / "ota.spice").is_file():
        raise ProofError("build/ota/ota.spice is missing: run `make netlist` first")
    limits = load_limits(root / LIMITS)
    benches = {}
    for fig, (bench, name, _, _, _) in FIGURES.items():
        benches.setdefault(bench, []).append(name)
    rows = []
    with ThreadPoolExecutor(2) as pool:
        for corner in limits["corner"]:
            # the schematic has no wiring: its predictions leave the spec's wiring out
            pred = size.evaluate(sizing, corner, root / "tables", corner["params"]["cload"], wiring=False)
            runs = {b: pool.submit(sim, b, corner["name"], names, root=root) for b, names in benches.items()}
            got = {b: r.result() for b, r in runs.items()}
            for fig, (bench, name, pname, kind, tol) in FIGURES.items():
                try:
                    ok, text = agrees(kind, pred[pname], got[bench][name], tol)
                except ProofError as err:
                    raise ProofError(f"proof:ota:{fig}:{corner['name']}: {err}") from None
                rows.append({"key": f"proof:ota:{fig}:{corner['name']}", "figure": fig, "corner": corner["name"],
                             "predicted": pred[pname], "simulated": got[bench][name], "ok": ok, "text": text})
    return rows


def write_report(rows, path, made):
    out = ["<!-- generated by bowgm proof (python -m bowgm proof); do not edit -->",
           "# Proof: the sizer's predictions against ngspice", "",
           "Predictions recomputed from the equations, the device tables and designs/ota/ota.sizing.json;",
           "simulations by `signoff sim signoff/ota.toml BENCH --schematic --corner NAME` (benches loop, step,",
           "supply) on build/ota/ota.spice. `make check` runs make proof.", "",
           made, "",
           "| figure | corner | predicted | simulated | deviation | agrees |", "|---|---|---|---|---|---|"]
    for r in rows:
        out.append(f"| {r['figure']} | {r['corner']} | {r['predicted']:.4g} | {r['simulated']:.4g} | {r['text']} | "
                   f"{'yes' if r['ok'] else 'no'} |")
    Path(path).write_text("\n".join(out) + "\n")


def judge(rows, listed):
    """Lines to print and the exit status: an unlisted miss and a listed row that agrees (or
    names no proof figure) fail; a listed miss is printed and allowed."""
    lines, status = [], 0
    for r in rows:
        lines.append(f"proof: {r['figure']} {r['corner']}: predicted {r['predicted']:.4g}, "
                     f"simulated {r['simulated']:.4g}, {r['text']}")
        if not r["ok"] and r["key"] not in listed:
            lines.append(f"MISS {r['key']} predicted {r['predicted']:.4g} simulated {r['simulated']:.4g} "
                         f"{r['text']}: not on signoff/pending")
            status = 1
        elif not r["ok"]:
            lines.append(f"listed {r['key']}: predicted {r['predicted']:.4g} simulated {r['simulated']:.4g} {r['text']}")
    keys = {r["key"]: r for r in rows}
    for key in listed:
        if key not in keys:
            lines.append(f"UNKNOWN {key}: listed on signoff/pending but no such proof figure")
            status = 1
        elif keys[key]["ok"]:
            lines.append(f"AGREES {key}: listed on signoff/pending but now within its limit; remove the row")
            status = 1
    return lines, status


def main(argv):
    try:
        before = stamp.tree()
        rows = run_proof()
        made = stamp.line(COMMAND, before, stamp.tree())
    except (ProofError, SimError, SpiceError, size.SizeError, stamp.StampError) as err:
        print(f"proof: {err}", file=sys.stderr)
        return 1
    lines, status = judge(rows, listed_misses())
    print("\n".join(lines))
    write_report(rows, REPORT, made)
    print(f"proof: {len(rows)} figures, {sum(not r['ok'] for r in rows)} outside their limits; report {REPORT}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
