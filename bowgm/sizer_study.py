"""The sizer study (bowgm sizer-study): the sizer on OTA specifications other than the locked
one, and signoff's word on every design it gives.

    python -m bowgm sizer-study [--short]     (run from the project root; make sizer-study)

Each case is a limits file of the locked form in tests/cases/specs/ (CASE.limits.toml); a
case whose name starts with "infeasible-" is one that no OTA of this block's form can meet,
and its comment says why. For each case:
- `python -m bowgm size ota --limits CASE --spec designs/ota/spec.toml --out
  build/sizer-study/CASE/ota.sizing.json`. A refusal (exit 1) is recorded with its text and
  the rows it names.
- A sizing is netlisted by netlist/build.py (its own venv, $PYHDL) into
  build/sizer-study/CASE/ota.spice, and build/sizer-study/CASE/ota-CASE.toml, a signoff
  configuration that includes the case's limits file and names that schematic (no layout)
  and the benches loop, step, supply and enable, runs `signoff sim ... BENCH --schematic
  --corner C` at every corner of the case. Signoff says which rows hold: each row's status
  is read from signoff's own "row NAME, met|missed" lines, and a run that gives no figure
  (bowgm.sim.outcome) fails the study. The figures are read from each run's log.
Two cases run at a time; one case's runs follow one another (signoff empties a config's
folder for a bench at every run, so one config never has two runs of a bench at once).

Misses: a row that signoff says is missed at some corner is `bowgm:sizer-study:CASE:ROW`; a
refused case that is not an infeasible one is `bowgm:sizer-study:CASE:refused`; an infeasible
case that the sizer sizes is `bowgm:sizer-study:CASE:sized`. Each must stand on
signoff/pending, and a listed row that now holds fails the study (as bowgm.proof.judge). The
short form (--short: SHORT cases, corner tt only, for CI) judges what it ran: a listed row of
a case it ran that holds at tt is printed and not judged, as the other corners did not run.

The full study writes doc/reports/sizer-study.md (the short form build/sizer-study/short.md):
per case and row the limit, the predicted figure (worst corner; enable_settle has no
prediction), the simulated figure (worst corner) and signoff's status; the refusals with the
rows they name; a summary with the worst deviation of each predicted figure from simulation.
"""
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bowgm.sim import ROW, SimError, outcome, parse_results
from bowgm.spice import read_toml

CASES = Path("tests/cases/specs")
SPEC = "designs/ota/spec.toml"
OUT = Path("build/sizer-study")
PENDING = "signoff/pending"
REPORT = "doc/reports/sizer-study.md"
SHORT_REPORT = "build/sizer-study/short.md"
BENCHES = ("loop", "step", "supply", "enable")
SHORT = ("fast-1pf-20mhz", "pm65-2pf-5mhz")
PREFIX = "bowgm:sizer-study:"
INFEASIBLE = "infeasible-"
WORKERS = 2
# A row's figure -> the keys of the sizing's "predicted" section that predict it (the step
# bench prints slew_vus once an edge; each edge has its own prediction). The enable time has
# no prediction.
PREDICTED = {"loop.gain_db": ("gain_db",), "loop.ugf_mhz": ("ugf_mhz",), "loop.pm_deg": ("pm_deg",),
             "step.slew_vus": ("slew_rise_vus", "slew_fall_vus"), "supply.idd_ua": ("idd_ua",),
             "enable.settle_us": ()}
# Predicted figure -> (bench, name in the bench's log, kind of deviation): "db" and "deg" by
# difference, "rel" relative to the simulation.
DEVIATION = {"gain_db": ("loop", "gain_db", "db"), "ugf_mhz": ("loop", "ugf_mhz", "rel"),
             "pm_deg": ("loop", "pm_deg", "deg"), "slew_rise_vus": ("step", "slew_rise_vus", "rel"),
             "slew_fall_vus": ("step", "slew_fall_vus", "rel"), "idd_ua": ("supply", "idd_ua", "rel")}
# A refusal's lines that name a row: "  ROW: KEY = VALUE at CORNER ..." (bowgm.size.fail_text).
NAMED = re.compile(r"^\s+(\w+): (\w+) = (\S+) at (\w+).*?; limit (.+?), margin .*?, so needs (\S+);")


class StudyError(Exception):
    """A study that cannot run or a run that gave no figure: the message names the case."""


# ---------------------------------------------------------------- cases


def read_case(path):
    """A case: {name, path, infeasible, corners, rows}; rows are the binding [[spec]] rows,
    each {name, figure, bench, kind, limit, unit}. A missing or garbled file, a row whose
    bench the study does not run, a row without a limit or a unit, and a file without
    corners fail, naming the file."""
    path = Path(path)
    name = path.name.removesuffix(".limits.toml")
    if name == path.name:
        raise StudyError(f"{path}: a case file is named CASE.limits.toml")
    data = read_toml(path, StudyError)
    corners = data.get("corner")
    if not isinstance(corners, list) or not corners or not all(isinstance(c, dict) and "name" in c for c in corners):
        raise StudyError(f"{path}: no [[corner]] with a name")
    rows = []
    for r in data.get("spec", []):
        if not isinstance(r, dict) or "name" not in r or "figure" not in r:
            raise StudyError(f"{path}: a [[spec]] row without name or figure: {r}")
        if r.get("stretch"):
            continue
        if r["figure"] not in PREDICTED:
            raise StudyError(f"{path}: row {r['name']}: figure {r['figure']} is not one the study runs "
                             f"({', '.join(PREDICTED)})")
        kinds = [k for k in ("min", "max") if k in r]
        if len(kinds) != 1:
            raise StudyError(f"{path}: row {r['name']}: needs one of min or max")
        limit = r[kinds[0]]
        if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not math.isfinite(limit):
            raise StudyError(f"{path}: row {r['name']}: {kinds[0]} = {limit!r} is not a number")
        if not r.get("unit"):
            raise StudyError(f"{path}: row {r['name']}: no unit")
        rows.append({"name": r["name"], "figure": r["figure"], "bench": r["figure"].split(".")[0],
                     "kind": kinds[0], "limit": float(limit), "unit": r["unit"]})
    if not rows:
        raise StudyError(f"{path}: no binding [[spec]] row")
    return {"name": name, "path": path.as_posix(), "infeasible": name.startswith(INFEASIBLE),
            "corners": [c["name"] for c in corners], "rows": rows}


def case_files(root=".", names=None):
    """The case files of tests/cases/specs/ (all, or those named), in name order."""
    folder = Path(root) / CASES
    files = sorted(folder.glob("*.limits.toml"))
    if names is not None:
        by = {p.name.removesuffix(".limits.toml"): p for p in files}
        missing = [n for n in names if n not in by]
        if missing:
            raise StudyError(f"{CASES}: no case {', '.join(missing)}")
        files = [by[n] for n in names]
    if not files:
        raise StudyError(f"{CASES}: no case files")
    return files


# ---------------------------------------------------------------- runs


def refusal_rows(text):
    """The rows a refusal names, each {row, key, predicted, corner, limit, need}, in its
    order (bowgm.size.fail_text's lines); a line that reads like one and is not parsed fails."""
    out = []
    for line in text.splitlines():
        m = NAMED.match(line)
        if not m and re.match(r"^\s+\w+: \w+ = ", line):
            raise StudyError(f"unparsed row of a refusal: {line.strip()!r}")
        if m:
            out.append({"row": m.group(1), "key": m.group(2), "predicted": m.group(3), "corner": m.group(4),
                        "limit": m.group(5), "need": m.group(6)})
    return out


def run_sizer(case, folder, root="."):
    """(sizing dict, None) or (None, refusal text); any exit other than 0 or 1 fails."""
    import json
    sizing = Path(folder) / "ota.sizing.json"
    cmd = [sys.executable, "-m", "bowgm", "size", "ota", "--limits", case["path"], "--spec", SPEC, "--out",
           sizing.as_posix()]
    done = subprocess.run(cmd, cwd=root, capture_output=True, text=True)
    if done.returncode == 1:
        if (Path(root) / sizing).exists():
            raise StudyError(f"{case['name']}: the sizer refused but wrote {sizing}")
        text = done.stderr.strip()
        if not text:
            raise StudyError(f"{case['name']}: the sizer exited 1 without a word")
        return None, text
    if done.returncode != 0:
        raise StudyError(f"{case['name']}: {' '.join(cmd)} exited {done.returncode}: {done.stderr.strip()[-600:]}")
    try:
        data = json.loads((Path(root) / sizing).read_text())
    except (OSError, ValueError) as err:
        raise StudyError(f"{case['name']}: {sizing}: cannot read the sizing ({err})") from None
    pred = data.get("predicted")
    if not isinstance(pred, dict) or sorted(pred) != sorted(case["corners"]):
        raise StudyError(f"{case['name']}: {sizing}: predictions for {sorted(pred or {})}, "
                         f"the case's corners are {sorted(case['corners'])}")
    return data, None


def config_text(case, schematic):
    lines = [f"# Generated by bowgm sizer-study (python -m bowgm sizer-study) for the case {case['name']}; "
             "do not edit.",
             f'include = "{case["path"]}"', "",
             "[[cell]]", 'name = "ota"', 'layout = ""', f'schematic = "{schematic}"',
             'ports = "vdd vss inp inn out en"']
    for b in BENCHES:
        lines += ["", "[[bench]]", f'name = "{b}"', f'deck = "benches/ota/{b}.sp"']
    return "\n".join(lines) + "\n"


def row_status(stdout, where="signoff sim"):
    """{row: "met" | "missed"} from signoff sim's "row NAME, met|missed ..." lines. A row
    printed twice with different words, and a row line that is not read, fail."""
    out = {}
    for line in stdout.splitlines():
        m = ROW.match(line.strip())
        if m:
            if m.group(1) in out and out[m.group(1)] != m.group(2):
                raise StudyError(f"{where}: row {m.group(1)} printed as {out[m.group(1)]} and {m.group(2)}")
            out[m.group(1)] = m.group(2)
        elif line.startswith("row "):
            raise StudyError(f"{where}: unparsed row line: {line.strip()!r}")
    return out


def sim_run(config, bench, corner, root="."):
    """One `signoff sim CONFIG BENCH --schematic --corner CORNER`: {"status": {row: how},
    "figures": {name: [values]}}. A run that gave no figure fails."""
    cmd = ["signoff", "sim", config, bench, "--schematic", "--corner", corner]
    where = " ".join(cmd)
    try:
        done = subprocess.run(cmd, cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        raise StudyError("signoff is not on PATH") from None
    text = done.stdout + done.stderr
    try:
        outcome(done.returncode, text, where)
    except SimError as err:
        raise StudyError(str(err)) from None
    status = row_status(text, where)
    log = Path(root) / "build" / "signoff" / f"{Path(config).stem}.sim.{bench}" / "spec" / bench / corner / "run.log"
    if not log.is_file():
        raise StudyError(f"{where}: no log at {log}")
    try:
        figures = parse_results(log.read_text(), str(log))
    except SimError as err:
        raise StudyError(str(err)) from None
    return {"status": status, "figures": figures}


def run_case(case, corners, root=".", pyhdl=None):
    """Size, netlist and simulate one case: its record (see module doc)."""
    folder = OUT / case["name"]
    shutil.rmtree(Path(root) / folder, ignore_errors=True)
    (Path(root) / folder).mkdir(parents=True)
    rec = {**case, "run_corners": corners, "refusal": None, "named": [], "predicted": None, "sims": {}}
    sizing, refusal = run_sizer(case, folder, root)
    if refusal is not None:
        rec["refusal"], rec["named"] = refusal, refusal_rows(refusal)
        return rec
    rec["predicted"] = sizing["predicted"]
    spice = (folder / "ota.spice").as_posix()
    pyhdl = pyhdl or os.environ.get("PYHDL", ".venv-hdl/bin/python")
    try:
        done = subprocess.run([pyhdl, "netlist/build.py", "ota", (folder / "ota.sizing.json").as_posix(), spice], cwd=root,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise StudyError(f"{case['name']}: {pyhdl} not found (PYHDL: the netlist's venv)") from None
    if done.returncode != 0 or not (Path(root) / spice).is_file():
        raise StudyError(f"{case['name']}: netlist/build.py exited {done.returncode}: {done.stderr.strip()[-600:]}")
    config = folder / f"ota-{case['name']}.toml"
    (Path(root) / config).write_text(config_text(case, spice))
    for bench in BENCHES:
        for corner in corners:
            rec["sims"].setdefault(corner, {})[bench] = sim_run(config.as_posix(), bench, corner, root)
    return rec


# ---------------------------------------------------------------- figures


def worst(kind, values):
    """(value, where) of the worst of [(value, where)]: the least for a min row, the greatest
    for a max row; the first of equal ones."""
    if kind not in ("min", "max"):
        raise StudyError(f"kind {kind!r} is neither min nor max")
    if not values:
        raise StudyError("no value to pick the worst of")
    best = values[0]
    for v in values[1:]:
        if (v[0] < best[0]) if kind == "min" else (v[0] > best[0]):
            best = v
    return best


def deviation(kind, predicted, simulated):
    """Predicted minus simulated: in dB or deg for "db" and "deg", relative to the simulation
    for "rel". A figure that is not finite, or a zero simulation for "rel", fails."""
    for v in (predicted, simulated):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise StudyError(f"{v!r} is not a finite number")
    if kind in ("db", "deg"):
        return predicted - simulated
    if kind != "rel":
        raise StudyError(f"kind {kind!r} is neither db, deg nor rel")
    if simulated == 0:
        raise StudyError("simulated 0: no deviation relative to it")
    return (predicted - simulated) / simulated


def table_rows(rec):
    """Per row of a sized case: limit, worst predicted, worst simulated, status and the
    corners where it missed."""
    out = []
    for r in rec["rows"]:
        keys = PREDICTED[r["figure"]]
        pred = None
        if keys:
            vals = []
            for c in rec["run_corners"]:
                for k in keys:
                    v = rec["predicted"][c].get(k)
                    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
                        raise StudyError(f"{rec['name']}: predicted {k} at {c} is {v!r}")
                    vals.append((v, c))
            pred = worst(r["kind"], vals)
        name = r["figure"].split(".", 1)[1]
        sims, missed = [], []
        for c in rec["run_corners"]:
            run = rec["sims"][c][r["bench"]]
            if name not in run["figures"]:
                raise StudyError(f"{rec['name']}: {r['bench']} at {c} printed no {name}")
            sims += [(v, c) for v in run["figures"][name]]
            if r["name"] not in run["status"]:
                raise StudyError(f"{rec['name']}: signoff sim {r['bench']} at {c} gave no status for row {r['name']}")
            if run["status"][r["name"]] == "missed":
                missed.append(c)
        out.append({"row": r["name"], "figure": r["figure"], "limit": f"{r['kind']} {r['limit']:g} {r['unit']}",
                    "unit": r["unit"], "predicted": pred, "simulated": worst(r["kind"], sims), "missed": missed})
    return out


def deviations(recs):
    """Per predicted figure, every (deviation, case, corner) of the sized cases."""
    out = {f: [] for f in DEVIATION}
    for rec in recs:
        if rec["predicted"] is None:
            continue
        for c in rec["run_corners"]:
            for fig, (bench, name, kind) in DEVIATION.items():
                got = rec["sims"][c][bench]["figures"].get(name)
                if not got:
                    raise StudyError(f"{rec['name']}: {bench} at {c} printed no {name}")
                out[fig].append((deviation(kind, rec["predicted"][c][fig], got[0]), rec["name"], c))
    return out


def worst_deviation(devs):
    """The entry of largest magnitude; of equal magnitudes, the first."""
    best = None
    for d in devs:
        if best is None or abs(d[0]) > abs(best[0]):
            best = d
    return best


def dev_text(fig, d):
    kind = DEVIATION[fig][2]
    if kind == "rel":
        return f"{100 * d:+.1f}%"
    return f"{d:+.2f} {'dB' if kind == 'db' else 'deg'}"


# ---------------------------------------------------------------- misses and pending


def misses_of(rec, rows=None):
    """{key: reason} of one case's misses (see module doc)."""
    key = PREFIX + rec["name"] + ":"
    if rec["refusal"] is not None:
        if rec["infeasible"]:
            return {}
        if rec["named"]:
            why = "rows named: " + "; ".join(f"{n['row']} {n['key']} predicted {n['predicted']} at {n['corner']}, "
                                             f"limit {n['limit']}, needs {n['need']} with the margin"
                                             for n in rec["named"])
        else:
            why = "no row named: " + rec["refusal"].splitlines()[0].removeprefix("size: ")[:200]
        return {key + "refused": f"the sizer refused a case not named infeasible; {why}"}
    out = {}
    if rec["infeasible"]:
        out[key + "sized"] = "the sizer sized a case that no OTA of this form can meet"
    for t in rows if rows is not None else table_rows(rec):
        if t["missed"]:
            p = t["predicted"]
            ptext = f"predicted {p[0]:.4g} {t['unit']} ({p[1]})" if p else "no prediction"
            out[key + t["row"]] = (f"missed at {', '.join(t['missed'])}: simulated {t['simulated'][0]:.4g} {t['unit']} "
                                   f"({t['simulated'][1]}) against {t['limit']}; {ptext}")
    return out


def listed_misses(path=PENDING):
    rows = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith(PREFIX):
            rows[line.split()[0]] = line
    return rows


def judge(recs, misses, listed, short=False):
    """Lines to print and the exit status. An unlisted miss fails; a listed miss is printed
    and allowed; a listed row that names no case or row of the study, and a listed row that
    now holds, fail. In the short form a listed row of a case not run, and a listed row of a
    case run that holds at tt, are printed and not judged."""
    lines, status = [], 0
    for key, reason in misses.items():
        if key not in listed:
            lines.append(f"MISS {key} {reason}: not on signoff/pending")
            status = 1
        else:
            lines.append(f"listed {key}: {reason}")
    by = {r["name"]: r for r in recs}
    for key in listed:
        if key in misses:
            continue
        parts = key[len(PREFIX):].split(":")
        rec = by.get(parts[0]) if len(parts) == 2 else None
        if rec is None and short and len(parts) == 2 and (Path(CASES) / f"{parts[0]}.limits.toml").exists():
            lines.append(f"not run in the short form: {key}")
            continue
        rows = {r["name"] for r in rec["rows"]} if rec else set()
        if rec is None or parts[1] not in rows | {"refused", "sized"}:
            lines.append(f"UNKNOWN {key}: listed on signoff/pending but no such case or row of the study")
            status = 1
        elif short and parts[1] in rows and rec["refusal"] is None:
            lines.append(f"holds at tt: {key} (the short form runs tt only: not judged)")
        else:
            lines.append(f"HOLDS {key}: listed on signoff/pending but now holds; remove the row")
            status = 1
    return lines, status


# ---------------------------------------------------------------- report


def stamp(root="."):
    """(commit, changed paths outside doc/reports/) of the tree; no git, no report."""
    def git(*args):
        try:
            done = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
        except FileNotFoundError:
            raise StudyError("git is not on PATH: no commit to stamp the report with") from None
        if done.returncode != 0:
            raise StudyError(f"git {' '.join(args)} exited {done.returncode}: {done.stderr.strip()[-300:]}")
        return done.stdout
    commit = git("rev-parse", "--short=7", "HEAD").strip()
    changed = [line[3:] for line in git("status", "--porcelain=v1", "--untracked-files=all").splitlines()
               if line[3:] and not line[3:].startswith("doc/reports/")]
    return commit, changed


def stamp_text(command, before, after):
    commit, changed = before
    if after != before:
        state = f"the tree changed during the run (commit {before[0]} at its start, {after[0]} at its end)"
    elif changed:
        state = (f"commit {commit}, with uncommitted changes ({', '.join(changed[:6])}"
                 f"{f' and {len(changed) - 6} more' if len(changed) > 6 else ''})")
    else:
        state = f"commit {commit}, with no uncommitted changes outside doc/reports/"
    return f"Made by `{command}` on {state}."


def fmt(v, unit):
    return f"{v[0]:.4g} {unit} ({v[1]})"


def write_report(recs, tables, devs, stamp_line, path):
    """The report: every case, sized or refused, its rows, and the summary."""
    sized = [r for r in recs if r["refusal"] is None]
    met = [r for r in sized if not any(t["missed"] for t in tables[r["name"]])]
    refused = [r for r in recs if r["refusal"] is not None]
    corners = list(dict.fromkeys(c for r in recs for c in r["run_corners"]))
    out = ["<!-- generated by bowgm sizer-study (python -m bowgm sizer-study); do not edit -->",
           "# Sizer study: the sizer on other OTA specifications, signoff's word on its designs", "",
           stamp_line, "",
           "Each case is a limits file in tests/cases/specs/ (its comment says what it is; a name starting",
           "with `infeasible-` is a case no OTA of this block's form can meet). The sizer ran as",
           "`python -m bowgm size ota --limits CASE --spec designs/ota/spec.toml`; each sizing was netlisted by",
           "netlist/build.py and simulated by `signoff sim build/sizer-study/CASE/ota-CASE.toml BENCH",
           f"--schematic --corner C` (benches loop, step, supply, enable; corners {', '.join(corners)}), a",
           "configuration that includes the case's limits file. The status is signoff's own row line. The",
           "predicted and the simulated figure are each the worst over the corners (the least for a min",
           "row, the greatest for a max row; both slew edges for slew_rate), with the corner named.",
           "enable_settle has no prediction: the sizer does not predict the enable time.", "",
           "## Summary", "",
           f"{len(recs)} cases: {len(sized)} sized, {len(refused)} refused "
           f"({sum(r['infeasible'] for r in refused)} of them infeasible by design). Of the sized cases, "
           f"{len(met)} met every row at every corner run and {len(sized) - len(met)} missed at least one "
           f"({', '.join(r['name'] for r in sized if r not in met) or 'none'}).", ""]
    out += ["Worst deviation of each predicted figure from the simulation at the same corner, over the",
            "sized cases (dB and deg by difference, the others relative to the simulation):", "",
            "| figure | worst deviation | case | corner | figures compared |", "|---|---|---|---|---|"]
    for fig in DEVIATION:
        d = worst_deviation(devs[fig])
        if d is None:
            out.append(f"| {fig} | none (no case sized) | | | 0 |")
        else:
            out.append(f"| {fig} | {dev_text(fig, d[0])} | {d[1]} | {d[2]} | {len(devs[fig])} |")
    out += ["", "## Cases", "",
            "| case | row | limit | predicted (worst corner) | simulated (worst corner) | signoff |",
            "|---|---|---|---|---|---|"]
    for r in recs:
        if r["refusal"] is not None:
            why = " (infeasible by design)" if r["infeasible"] else ""
            out.append(f"| {r['name']} | (every row) | | refused by the sizer{why}: see Refusals | not simulated | not run |")
            continue
        for t in tables[r["name"]]:
            p = fmt(t["predicted"], t["unit"]) if t["predicted"] else "no prediction"
            s = "met" if not t["missed"] else f"missed at {', '.join(t['missed'])}"
            out.append(f"| {r['name']} | {t['row']} | {t['limit']} | {p} | {fmt(t['simulated'], t['unit'])} | {s} |")
    out += ["", "## Refusals", ""]
    if not refused:
        out.append("None.")
    for r in refused:
        named = "; ".join(f"{n['row']} ({n['key']} {n['predicted']} at {n['corner']}, limit {n['limit']}, needs "
                          f"{n['need']} with the margin)" for n in r["named"]) or "none"
        out += [f"### {r['name']}{' (infeasible by design)' if r['infeasible'] else ''}", "",
                f"Rows named: {named}.", "", "```", r["refusal"], "```", ""]
    misses = {k: v for r in recs for k, v in misses_of(r, tables.get(r["name"])).items()}
    out += ["", "## Misses (each a row of signoff/pending)", ""]
    out += [f"- `{k}`: {v}" for k, v in misses.items()] or ["None."]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(out).rstrip("\n") + "\n")


# ---------------------------------------------------------------- the run


def run_study(short=False, root="."):
    files = case_files(root, SHORT if short else None)
    cases = [read_case(p) for p in files]
    recs, errors = [], []
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = [(c, pool.submit(run_case, c, ["tt"] if short else c["corners"], root)) for c in cases]
        for c, f in futures:
            try:
                recs.append(f.result())
            except (StudyError, OSError) as err:
                errors.append(f"{c['name']}: {err}")
    if errors:
        raise StudyError("; ".join(errors))
    return recs


def main(argv):
    short = "--short" in argv[1:]
    if [a for a in argv[1:] if a != "--short"]:
        print("usage: python -m bowgm sizer-study [--short]", file=sys.stderr)
        return 2
    command = "python -m bowgm sizer-study" + (" --short" if short else "")
    t0 = time.monotonic()
    try:
        before = stamp()
        recs = run_study(short)
        tables = {r["name"]: table_rows(r) for r in recs if r["refusal"] is None}
        devs = deviations(recs)
        misses = {k: v for r in recs for k, v in misses_of(r, tables.get(r["name"])).items()}
        lines, status = judge(recs, misses, listed_misses(), short)
        seconds = time.monotonic() - t0
        write_report(recs, tables, devs, stamp_text(command, before, stamp()), SHORT_REPORT if short else REPORT)
    except (StudyError, OSError) as err:
        print(f"sizer-study: {err}", file=sys.stderr)
        return 1
    for r in recs:
        if r["refusal"] is not None:
            named = ", ".join(n["row"] for n in r["named"]) or "no row"
            print(f"sizer-study: {r['name']}: refused ({'infeasible by design' if r['infeasible'] else 'a miss'}); "
                  f"rows named: {named}")
        else:
            bad = [f"{t['row']} ({', '.join(t['missed'])})" for t in tables[r["name"]] if t["missed"]]
            print(f"sizer-study: {r['name']}: sized; signoff at {', '.join(r['run_corners'])}: "
                  f"{'every row met' if not bad else 'missed ' + ', '.join(bad)}")
    for fig in DEVIATION:
        d = worst_deviation(devs[fig])
        if d:
            print(f"sizer-study: worst deviation {fig}: {dev_text(fig, d[0])} ({d[1]}, {d[2]})")
    print("\n".join(lines))
    print(f"sizer-study: {len(recs)} cases, {len(misses)} misses; report "
          f"{SHORT_REPORT if short else REPORT}; {seconds:.0f} s")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
