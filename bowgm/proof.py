"""The proof run (python -m bowgm proof NAME): the sizer's equations against ngspice
(architecture 5.3 and 12.5).

For each corner of the block's specification (signoff/NAME.limits.toml), the predictions are
recomputed from the equations, the device tables and the committed sizes
(designs/NAME/NAME.sizing.json; stored predictions are never read), and the schematic built
from those sizes (build/NAME/NAME.spice) runs the benches of the proof's figures through
`signoff sim CONFIG BENCH --schematic --corner C` (CONFIG from designs/NAME/block.toml: one
source of corners, models and parameters). The figures, their benches and how far each may
differ are the [proof] table of designs/NAME/block.toml (the OTA: gain within 3 dB, the
predicted unity-gain crossover against the probe's unity-gain frequency within 30%, the
predicted phase margin against the probe's within 5 deg, each slew edge against its own
prediction within 30%, the supply current within 10%). A row that the run misses against the
specification still gives its figure, which is compared; a run that gives no figure fails the
proof.

A miss that signoff/pending lists as `proof:NAME:FIGURE:CORNER` is printed and allowed; an
unlisted miss, and a listed row that now agrees, fail the run. Report:
doc/reports/proof-NAME.md.
"""
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bowgm import size, stamp
from bowgm.designs import DesignError, load_block
from bowgm.sim import SimError, sim
from bowgm.sizing import SizingError, load_sizing
from bowgm.spice import SpiceError, load_limits

PENDING = "signoff/pending"


def paths(name):
    """The files of block NAME that the proof reads and writes, relative to the project root."""
    return {"block": f"designs/{name}/block.toml", "sizing": f"designs/{name}/{name}.sizing.json",
            "built": f"build/{name}/{name}.sizing.json", "netlist": f"build/{name}/{name}.spice",
            "limits": f"signoff/{name}.limits.toml", "report": f"doc/reports/proof-{name}.md"}


def command(name):
    return f"python -m bowgm proof {name}"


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


def listed_misses(name, path=PENDING):
    rows = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith(f"proof:{name}:"):
            rows[line.split()[0]] = line
    return rows


def printed_name(simulated):
    """("NAME", n) of a proof's simulated figure "NAME" or "NAME[n]": the n-th value the
    bench prints under NAME (the ramp bench prints delay_ns once at vlo, then at vhi)."""
    m = re.fullmatch(r"(\w+)(?:\[(\d+)\])?", simulated)
    if not m:
        raise ProofError(f"simulated figure {simulated!r} is not NAME or NAME[n]")
    return m.group(1), int(m.group(2) or 1)


def nth_value(found, simulated, key):
    """The value of a simulated figure from a bench's lists of printed values: the only one,
    or the n-th where the block names it; a name printed more often with different values
    and no n, or too few times, fails."""
    name, n = printed_name(simulated)
    values = found[name]
    if "[" not in simulated and len(set(values)) > 1:
        raise ProofError(f"{key}: {name} printed {len(values)} times with different values and no nth")
    if len(values) < n:
        raise ProofError(f"{key}: {name} printed {len(values)} times, not {n}")
    return values[n - 1]


def run_proof(name, root="."):
    """The proof's rows of block NAME: for each corner and figure, the prediction against the
    simulation; a figure that is not a finite number fails naming its key."""
    root, p = Path(root), paths(name)
    try:
        block = load_block(name, root)
    except DesignError as err:
        raise ProofError(str(err)) from None
    if not block["proof"]:
        raise ProofError(f"{p['block']}: no [proof] figure")
    try:
        sizing = load_sizing(root / p["sizing"])
        built = load_sizing(root / p["built"])
    except SizingError as err:
        raise ProofError(str(err)) from None
    if built["devices"] != sizing["devices"]:
        raise ProofError(f"{p['built']} differs from {p['sizing']}: the schematic is not built from the committed sizes")
    if not (root / p["netlist"]).is_file():
        raise ProofError(f"{p['netlist']} is missing: run `make netlist` first")
    limits = load_limits(root / p["limits"])
    benches = {}
    for fig, (bench, simulated, _, _, _) in block["proof"].items():
        name_ = printed_name(simulated)[0]
        if name_ not in benches.setdefault(bench, []):
            benches[bench].append(name_)
    rows = []
    with ThreadPoolExecutor(2) as pool:
        for corner in limits["corner"]:
            # the schematic has no wiring: its predictions leave the spec's wiring out
            pred = size.evaluate(sizing, corner, root / "tables", corner["params"].get("cload"), wiring=False)
            # the runs of one bench on both netlists share signoff's folder: one after the other
            def runs_of(base):
                return {b: sim(base, corner["name"], names, config=block["config"], root=root, every=True,
                               schematic=not b.endswith("@layout"), samples=0)
                        for b, names in benches.items() if b.split("@")[0] == base}
            futures = [pool.submit(runs_of, base) for base in dict.fromkeys(b.split("@")[0] for b in benches)]
            got = {b: v for f in futures for b, v in f.result().items()}
            for fig, (bench, simulated, pname, kind, tol) in block["proof"].items():
                key = f"proof:{name}:{fig}:{corner['name']}"
                if pname not in pred:
                    raise ProofError(f"{key}: the sizer predicts no {pname}")
                value = nth_value(got[bench], simulated, key)
                try:
                    ok, text = agrees(kind, pred[pname], value, tol)
                except ProofError as err:
                    raise ProofError(f"{key}: {err}") from None
                rows.append({"key": key, "figure": fig, "corner": corner["name"],
                             "predicted": pred[pname], "simulated": value, "ok": ok, "text": text})
    return rows


def write_report(name, block, rows, path, made):
    p = paths(name)
    benches = ", ".join(dict.fromkeys(b for b, *_ in block["proof"].values()))
    out = [f"<!-- generated by bowgm proof ({command(name)}); do not edit -->",
           f"# Proof of {name}: the sizer's predictions against ngspice", "",
           f"Predictions recomputed from the equations, the device tables and {p['sizing']};",
           f"simulations by `signoff sim {block['config']} BENCH --schematic --corner NAME` (benches {benches})",
           f"on {p['netlist']}; figures and limits from {p['block']}. `make check` runs make proof.", "",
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
    """python -m bowgm proof NAME"""
    if len(argv) != 2:
        print("usage: python -m bowgm proof NAME", file=sys.stderr)
        return 2
    name = argv[1]
    report = paths(name)["report"]
    try:
        before = stamp.tree()
        block = load_block(name)
        rows = run_proof(name)
        made = stamp.line(command(name), before, stamp.tree())
    except (ProofError, DesignError, SimError, SpiceError, size.SizeError, stamp.StampError) as err:
        print(f"proof: {err}", file=sys.stderr)
        return 1
    lines, status = judge(rows, listed_misses(name))
    print("\n".join(lines))
    write_report(name, block, rows, report, made)
    print(f"proof: {name}: {len(rows)} figures, {sum(not r['ok'] for r in rows)} outside their limits; report {report}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
