"""A block's datasheet (architecture 5.8 and 12.5): doc/NAME-datasheet.md and its plots in doc/img/.

Written by `make datasheet` (python -m bowgm datasheet NAME) after `make signoff`: the
specification's rows with the figure of each corner of signoff/NAME.limits.toml (the columns
are that file's corners) from that run (build/signoff/NAME/spec/values.csv and report.json);
the command and commit of the run, from the stamp that the Makefile's signoff target seals
beside it (bowgm.stamp: the tree at the run's start and end, and the sha256 of its
report.json), checked against the run's own record of its inputs (report.json's sha256 of
each, against the stamped commit's files); the title and pins of designs/NAME/block.toml; the
sizes (designs/NAME/NAME.sizing.json); the proof; and the block's plots on the netlist signoff
extracts from the layout (`signoff extract`), stamped with this writer's own commit.

What is the block's own is the [datasheet] table of its block.toml (load_sheet): the
conditions line (the corner's parameters by name, {NAME:UNIT} scaled into UNIT), the notes
under the table, whether make beyond's report is copied in (the OTA's), whether the proof is
named (with make mc's report) or its table copied, and the plots. Each [[datasheet.run]] runs
one deck on the extracted netlist at each of its corners (default tt; a run folder each), a
bench's own deck with the vectors to plot written out (insert, before the first line `before`,
writing the file `writes`) or a deck of the block's that prints its points, and, where it
names a post script, that script run on the run's folder as signoff runs a bench's post (its
"name = value" lines join the run's). Each [[datasheet.plot]] draws one PNG from one run at one
of its corners (corner, default tt), of kind bode (frequency, magnitude and phase in the
written file), time (two waveforms in it, and the corner's parameters `hlines` as lines) or
xy (two figures printed a point at a time); repeats_row names a row of the signoff run whose
figure at that corner the run's must repeat within ENDS_REL. The OTA's plots: the loop gain,
the follower's step and the wake-up (its loop, step and enable benches); the comparator's: the
delay against the overdrive and against the common mode (benches/comparator/delay_plot.sp);
the integrator's: its ramp bench's run at each corner, each repeating the signoff run's slope.
A [datasheet.window] table adds the block's own section, which the block's module computes
(bowgm.blocks.NAME.datasheet_window from the sizing, the limits and the signoff run's rows), and
its plot: the row's figure at each corner against the window (the integrator's slope against
adc8's window, design review NR-1). A [datasheet.converter] table adds a converter's section
(adc8's), which the block's module computes (bowgm.blocks.NAME.datasheet_converter) from the
signoff run's own folders of the table's bench at each of its corners
(build/signoff/NAME/spec/BENCH/CORNER): the transfer, INL and DNL, plotted a corner each
(the transfer, INL and DNL one above the other), and the block's figures beside them; such a
sheet may hold no [[datasheet.run]] and [[datasheet.plot]] of its own, and then nothing is
extracted or run.

A row without a figure at one of the corners fails, naming the row and the corner, before any
file is written; so does a garbled values.csv, a run without its stamp, a missing report that
the block copies, a missing or garbled [datasheet] table, a plot run that fails or prints no
point, a point at the deck's window (out never decided), an xy plot's ends that differ
from the row of the signoff run that they repeat (ends_are_row), a post script that fails, a
plot's figure that differs from the row it repeats (repeats_row), a window section that its
block cannot compute, and a converter section whose run folder is missing or whose figures do
not repeat the signoff run's rows.
"""
import hashlib
import importlib
import json
import os
import shlex
import string
import subprocess
import sys
from pathlib import Path

import numpy as np

from bowgm import spice, stamp
from bowgm.designs import DesignError, load_block
from bowgm.designs import ROOT
from bowgm.proof import PENDING, listed_misses
from bowgm.sim import SimError, parse_results, read_values
from bowgm.sizing import SizingError, load_sizing

IMG = Path("doc/img")
# pin kinds of block.toml as the datasheet names them
KIND_WORDS = {"supply": "supply", "in": "input", "out": "output"}
# {NAME:UNIT} in the conditions line and the plots' titles: the parameter scaled into UNIT
UNITS = {"pF": 1e12, "fF": 1e15, "V": 1.0, "mV": 1e3, "V/us": 1e-6, "uA": 1e6, "ns": 1e9, "us": 1e6, "MHz": 1e-6}
SHEET_KEYS = {"conditions", "notes", "plots_from", "beyond", "proof", "mc", "run", "plot", "window", "converter"}
RUN_KEYS = {"name", "deck", "before", "insert", "writes", "corners", "post"}
PLOT_KEYS = {"bode": set(), "time": {"labels", "hlines"},
             "xy": {"x", "y", "xlabel", "ylabel", "logx", "window", "ends_are_row"}}
PLOT_NEEDS = {"bode": set(), "time": {"labels"}, "xy": {"x", "y", "xlabel", "ylabel", "window"}}
PLOT_COMMON = {"run", "kind", "image", "alt", "title"}
# keys any plot may hold: the corner of its run that it draws (default tt), and a row of the
# signoff run whose figure at that corner the run's own figure must repeat
PLOT_OPTIONAL = {"corner", "repeats_row"}
WINDOW_KEYS = {"row", "image", "alt", "title", "ylabel"}
# a converter's section (adc8's): the signoff run's bench whose run folders hold the transfer, the
# corners drawn, and the image, alt text and title of each corner's plot ({corner} in each)
CONVERTER_KEYS = {"bench", "corners", "image", "alt", "title"}
# the extraction that the configuration's [[cell]] parasitics names
EXTRACTED = {"rc": "R and C", "c": "C only: no wire resistance"}
# an xy plot's ends against the signoff run's figures of the row they repeat (tt, same netlist)
ENDS_REL = 0.01


def files(name):
    """The files of block NAME that the datasheet reads and writes, relative to the project root."""
    run = Path("build/signoff") / name
    return {"report": run / "report.json", "values": run / "spec" / "values.csv", "stamp": run / "stamp.json",
            "limits": Path(f"signoff/{name}.limits.toml"), "sizing": Path(f"designs/{name}/{name}.sizing.json"),
            "proof": Path(f"doc/reports/proof-{name}.md"), "mc": Path(f"doc/reports/mc-{name}.md"),
            "beyond": Path(f"doc/reports/beyond-{name}.md"), "out": Path(f"doc/{name}-datasheet.md")}


class DatasheetError(Exception):
    pass


def read_run(name):
    """report.json and the figures of values.csv of block NAME's signoff run, {row: [(where,
    value, unit, netlist)]}, in the order written. A missing file, a report without verdict or
    checks, and a garbled values.csv fail naming the file."""
    f = files(name)
    for path in (f["report"], f["values"]):
        if not path.is_file():
            raise DatasheetError(f"{path} is missing: run `make signoff` first")
    try:
        report = json.loads(f["report"].read_text())
    except ValueError as err:
        raise DatasheetError(f"{f['report']}: garbled ({err})") from None
    if not isinstance(report, dict) or "verdict" not in report or "checks" not in report:
        raise DatasheetError(f"{f['report']}: no verdict or checks")
    try:
        found = read_values(f["values"])
    except SimError as err:
        raise DatasheetError(str(err)) from None
    rows = {}
    for r in found:
        rows.setdefault(r["row"], []).append((r["where"], r["value"], r["unit"], r["netlist"]))
    return report, rows


def read_stamp(report_path, stamp_path):
    """The stamp of the signoff run (bowgm.stamp seal, in the Makefile's signoff target), held
    to the run: its sha256 of report.json must be this report's."""
    if not stamp_path.is_file():
        raise DatasheetError(f"{stamp_path} is missing: the run was not made by `make signoff`, "
                             "which stamps it with its commit")
    try:
        made = json.loads(stamp_path.read_text())
        command, before, after, sha = made["command"], made["before"], made["after"], made["report_sha256"]
        before["commit"], before["changed"], after["commit"], after["changed"]
    except (ValueError, KeyError, TypeError) as err:
        raise DatasheetError(f"{stamp_path}: garbled ({err})") from None
    if hashlib.sha256(report_path.read_bytes()).hexdigest() != sha:
        raise DatasheetError(f"{stamp_path} names another run than {report_path}: run `make signoff` again")
    return made


def check_inputs(inputs, commit, changed, blob, report="report.json"):
    """The run's inputs (report.json's path: sha256) against the stamped commit: each path
    that the commit holds, and the stamp does not list as changed, must hash equal to the
    commit's file (BLOB(commit, path) -> bytes, or None where the commit has no such path).
    Returns the paths compared; a difference fails naming the path."""
    compared = []
    for path, sha in sorted(inputs.items()):
        if path in changed:
            continue
        data = blob(commit, path)
        if data is None:
            continue
        if hashlib.sha256(data).hexdigest() != sha:
            raise DatasheetError(f"{report}: the run's {path} is not commit {commit}'s, which the stamp names")
        compared.append(path)
    return compared


def git_blob(commit, path):
    done = subprocess.run(["git", "cat-file", "blob", f"{commit}:{path}"], capture_output=True)
    return done.stdout if done.returncode == 0 else None


def cell_text(vals):
    return " / ".join(f"{v:.4g}" for v in vals)


def table(limits, rows, name):
    """The specification's rows with each corner of block NAME's limits as a column. A row judged at every
    corner (or at its own corners = [...]) must have a figure at each of them; a mismatch row
    (samples) and an area row (CELL.area_um2) at least one, printed with signoff's 'where'. A
    missing figure, or a figure at no corner of the limits, fails naming the row and corner."""
    values, limits_path = files(name)["values"], files(name)["limits"]
    corners = [c["name"] for c in limits["corner"]]
    out = ["| row | figure | limit | unit | " + " | ".join(corners) + " | kind |",
           "|---|---|---|---|" + "---|" * len(corners) + "---|"]
    for spec in limits["spec"]:
        got = rows.get(spec["name"], [])
        limit = ", ".join(f"{side} {spec[side]:g}" for side in ("min", "max") if side in spec)
        if spec.get("samples") or spec["figure"].split(".", 1)[-1] in ("area_um2", "width_um", "height_um"):
            if not got:
                raise DatasheetError(f"{values}: no figure for row {spec['name']}")
            cells = [" / ".join(f"{v:.4g} ({where})" for where, v, _, _ in got)] + [""] * (len(corners) - 1)
        else:
            stray = [where for where, _, _, _ in got if where not in corners]
            if stray:
                raise DatasheetError(f"{values}: row {spec['name']} has a figure at {stray[0]!r}, "
                                     f"no corner of {limits_path}")
            cells = []
            for corner in corners:
                vals = [v for where, v, _, _ in got if where == corner]
                if not vals and corner in spec.get("corners", corners):
                    raise DatasheetError(f"{values}: no figure for row {spec['name']} at corner {corner}")
                cells.append(cell_text(vals) if vals else "not run")
        kind = "stretch" if spec.get("stretch") else "binding"
        out.append(f"| {spec['name']} | {spec['figure']} | {limit} | {spec['unit']} | " + " | ".join(cells) + f" | {kind} |")
    return out


class _Units(string.Formatter):
    def format_field(self, value, spec):
        if spec in UNITS:
            return f"{value * UNITS[spec]:g}"
        return super().format_field(value, spec)


def fill(template, params, where):
    """TEMPLATE with {NAME} and {NAME:UNIT} filled from PARAMS (a corner's parameters); an
    unknown name or unit fails naming WHERE."""
    try:
        return _Units().format(template, **params)
    except (KeyError, IndexError, ValueError) as err:
        raise DatasheetError(f"{where}: cannot fill {template!r} from the corner's parameters ({err!r})") from None


def _need(cond, path, text):
    if not cond:
        raise DatasheetError(f"{path}: {text}")


def _is_text(value):
    return isinstance(value, str) and bool(value)


def load_sheet(block):
    """The [datasheet] table of BLOCK's block.toml, checked: conditions, plots_from, notes
    (default none), beyond and mc (default false), proof ("named" or "copied"), run (a list
    of {name, deck, and before, insert and writes together or none, corners (default ["tt"])
    and post}), plot (a list of {run, kind, image, alt, title}, the kind's own keys, and corner
    and repeats_row), window (default none: {row, image, alt, title, ylabel}) and converter
    (default none: {bench, corners, image, alt, title}, {corner} in the last three). A sheet
    with a converter may leave out run and plot together. A missing or unknown key, a plot of
    no run or at a corner its run does not run, an image twice or outside doc/img/, and an xy
    plot of a run that writes a file, fail naming the file and the key."""
    path, d = block["path"], block.get("datasheet")
    _need(isinstance(d, dict), path, "no [datasheet] table")
    for key in d:
        _need(key in SHEET_KEYS, path, f"unknown key 'datasheet.{key}'")
    # a converter's section draws its plots from the signoff run's own folders: its sheet may
    # hold no [[datasheet.run]] and [[datasheet.plot]] (both left out, or both given)
    bare = "converter" in d and "run" not in d and "plot" not in d
    for key in ("conditions", "plots_from", "proof") + (() if bare else ("run", "plot")):
        _need(key in d, path, f"missing key 'datasheet.{key}'")
    for key in ("conditions", "plots_from"):
        _need(_is_text(d[key]), path, f"'datasheet.{key}' must be a text")
    notes = d.get("notes", [])
    _need(isinstance(notes, list) and all(_is_text(n) for n in notes), path, "'datasheet.notes' must be a list of texts")
    for key in ("beyond", "mc"):
        _need(isinstance(d.get(key, False), bool), path, f"'datasheet.{key}' must be true or false")
    _need(d["proof"] in ("named", "copied"), path, f"'datasheet.proof' {d['proof']!r} is neither named nor copied")
    _need(not (d.get("mc") and d["proof"] == "copied"), path, "'datasheet.mc' goes with proof = named")
    runs = {}
    _need(bare or (isinstance(d["run"], list) and d["run"]), path, "'datasheet.run' must be a list of runs")
    for i, r in enumerate(d.get("run", [])):
        where = f"datasheet.run[{i}]"
        _need(isinstance(r, dict) and {"name", "deck"} <= set(r) <= RUN_KEYS, path,
              f"'{where}' must hold name and deck, and may hold before, insert, writes, corners and post")
        _need(all(_is_text(r[k]) for k in r if k != "corners"), path, f"'{where}': every value must be a text")
        corners = r.get("corners", ["tt"])
        _need(isinstance(corners, list) and corners and all(_is_text(c) for c in corners)
              and len(set(corners)) == len(corners), path, f"'{where}.corners' must be a list of distinct corner names")
        _need(len({"before", "insert", "writes"} & set(r)) in (0, 3), path,
              f"'{where}': before, insert and writes go together")
        _need(r["name"] not in runs, path, f"'{where}': run '{r['name']}' named twice")
        runs[r["name"]] = dict(r, corners=list(corners))
    plots, images = [], set()
    _need(bare or (isinstance(d["plot"], list) and d["plot"]), path, "'datasheet.plot' must be a list of plots")
    for i, p in enumerate(d.get("plot", [])):
        where = f"datasheet.plot[{i}]"
        _need(isinstance(p, dict) and p.get("kind") in PLOT_KEYS, path,
              f"'{where}.kind' must be one of {', '.join(PLOT_KEYS)}")
        kind = p["kind"]
        missing = (PLOT_COMMON | PLOT_NEEDS[kind]) - set(p)
        _need(not missing, path, f"'{where}' misses {', '.join(sorted(missing))}")
        unknown = set(p) - PLOT_COMMON - PLOT_OPTIONAL - PLOT_KEYS[kind]
        _need(not unknown, path, f"'{where}': unknown key {', '.join(sorted(unknown))} for kind {kind}")
        _need(p["run"] in runs, path, f"'{where}.run' {p['run']!r} is no [[datasheet.run]]")
        corner = p.get("corner", "tt")
        _need(corner in runs[p["run"]]["corners"], path,
              f"'{where}.corner' {corner!r} is not a corner of run '{p['run']}' ({', '.join(runs[p['run']]['corners'])})")
        _need(_is_text(p.get("repeats_row", "x")), path, f"'{where}.repeats_row' must be a row's name")
        _need(_is_text(p["image"]) and "/" not in p["image"] and p["image"].endswith(".png"), path,
              f"'{where}.image' must be a .png file name (in doc/img/)")
        _need(p["image"] not in images, path, f"'{where}.image' {p['image']} drawn twice")
        images.add(p["image"])
        writes = "writes" in runs[p["run"]]
        _need(writes == (kind != "xy"), path, f"'{where}': a {kind} plot needs a run that "
              + ("prints its points (no writes)" if kind == "xy" else "writes its vectors (writes)"))
        if kind == "time":
            _need(isinstance(p["labels"], list) and len(p["labels"]) == 2 and all(_is_text(x) for x in p["labels"]),
                  path, f"'{where}.labels' must be two texts")
            hlines = p.get("hlines", [])
            _need(isinstance(hlines, list) and all(_is_text(x) for x in hlines), path,
                  f"'{where}.hlines' must be a list of the corner's parameter names")
        if kind == "xy":
            window = p["window"]
            _need(isinstance(window, (int, float)) and not isinstance(window, bool) and window > 0, path,
                  f"'{where}.window' must be a positive number")
            _need(isinstance(p.get("logx", False), bool), path, f"'{where}.logx' must be true or false")
        plots.append(dict(p, corner=corner))
    window = d.get("window")
    if window is not None:
        _need(isinstance(window, dict) and set(window) == WINDOW_KEYS, path,
              f"'datasheet.window' must hold exactly {', '.join(sorted(WINDOW_KEYS))}")
        _need(all(_is_text(v) for v in window.values()), path, "'datasheet.window': every value must be a text")
        _need("/" not in window["image"] and window["image"].endswith(".png"), path,
              "'datasheet.window.image' must be a .png file name (in doc/img/)")
        _need(window["image"] not in images, path, f"'datasheet.window.image' {window['image']} drawn twice")
        images.add(window["image"])
        window = dict(window)
    converter = d.get("converter")
    if converter is not None:
        _need(isinstance(converter, dict) and set(converter) == CONVERTER_KEYS, path,
              f"'datasheet.converter' must hold exactly {', '.join(sorted(CONVERTER_KEYS))}")
        _need(all(_is_text(v) for k, v in converter.items() if k != "corners"), path,
              "'datasheet.converter': every value but corners must be a text")
        corners = converter["corners"]
        _need(isinstance(corners, list) and corners and all(_is_text(c) for c in corners)
              and len(set(corners)) == len(corners), path,
              "'datasheet.converter.corners' must be a list of distinct corner names")
        for key in ("image", "alt", "title"):
            _need("{corner}" in converter[key], path, f"'datasheet.converter.{key}' must hold {{corner}}")
        _need("/" not in converter["image"] and converter["image"].endswith(".png"), path,
              "'datasheet.converter.image' must be a .png file name (in doc/img/)")
        for c in corners:
            image = converter["image"].replace("{corner}", c)
            _need(image not in images, path, f"'datasheet.converter.image' {image} drawn twice")
            images.add(image)
        converter = dict(converter, corners=list(corners))
    return {"conditions": d["conditions"], "plots_from": d["plots_from"], "notes": list(notes),
            "beyond": d.get("beyond", False), "mc": d.get("mc", False), "proof": d["proof"],
            "run": runs, "plot": plots, "window": window, "converter": converter}


def beyond_section(path):
    """The lines of make beyond's report under this datasheet's heading: its title dropped, its
    sections one level down. A missing report, or one without its generated mark and its
    stamp, fails."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: run `make beyond` first")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith("<!-- generated by make beyond") or not lines[1].startswith("# "):
        raise DatasheetError(f"{path}: not the report of make beyond")
    if not any(line.startswith("Made by `make beyond` on commit ") for line in lines):
        raise DatasheetError(f"{path}: no line naming its run")
    body = lines[2:]
    while body and not body[0].strip():
        body = body[1:]
    return ["#" + line if line.startswith("## ") else line for line in body]


def proof_section(path, name, pending=PENDING):
    """The line naming the proof's run and its table, from the report of `python -m bowgm
    proof NAME`, and the proof's misses that signoff/pending lists with their reasons (the
    proof fails on a miss it does not list). A missing report, one without its generated
    mark, its run's line or its table, fails."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: run `make proof-{name}` first")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("<!-- generated by bowgm proof"):
        raise DatasheetError(f"{path}: not the report of bowgm proof")
    made = [line for line in lines if line.startswith(f"Made by `python -m bowgm proof {name}` on commit ")]
    if len(made) != 1:
        raise DatasheetError(f"{path}: no line naming its run")
    heads = [i for i, line in enumerate(lines) if line.startswith("| figure | corner |")]
    if len(heads) != 1:
        raise DatasheetError(f"{path}: no table of figures")
    rows = []
    for line in lines[heads[0]:]:
        if not line.startswith("|"):
            break
        rows.append(line)
    if len(rows) < 3:
        raise DatasheetError(f"{path}: a table without rows")
    out = made + [""] + rows
    listed = listed_misses(name, pending)
    if listed:
        out += ["", f"The proof's misses that {pending} lists, with their reasons:", ""]
        out += [f"- {line}" for line in listed.values()]
    return out


def run_post(post, run_dir):
    """A run's post script (a command, as a bench's post in signoff's configuration) on its
    run folder: the folder as its one argument and as SIGNOFF_DIR, from the project's root.
    Its output goes to post.log in the folder; its "name = value" lines are returned. A script
    that cannot start, exits non-zero or prints an unparsed result line fails naming it."""
    cmd = shlex.split(post) + [str(run_dir)]
    try:
        done = subprocess.run(cmd, capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(run_dir)))
    except OSError as err:
        raise DatasheetError(f"post script {post!r}: cannot start ({err})") from None
    log = Path(run_dir) / "post.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise DatasheetError(f"post script {post!r} on {run_dir} exited {done.returncode}: "
                             f"{(done.stdout + done.stderr).strip()[-300:]}")
    try:
        return parse_results(done.stdout, str(log))
    except SimError as err:
        raise DatasheetError(str(err)) from None


def plot_runs(block, sheet, extracted, folder):
    """Run each [[datasheet.run]] of BLOCK at each of its corners on the extracted netlist, a
    run folder each (FOLDER/RUN/CORNER): {run: {corner: {"table": the written file's columns
    or None, "printed": {name: [values]} of the log and the post script}}}."""
    limits = spice.load_limits(files(block["name"])["limits"])
    data = {}
    for name, r in sheet["run"].items():
        body = spice.deck_body(r["deck"])
        written = ()
        if "writes" in r:
            if r["before"] not in body:
                raise DatasheetError(f"{r['deck']}: no line {r['before']!r} to write the plot's vectors before")
            body = body.replace(r["before"], r["insert"] + r["before"], 1)
            written = (r["writes"],)
        data[name] = {}
        for corner in r["corners"]:
            try:
                head = spice.header(limits["kit"], spice.corner_of(limits, corner))
            except spice.SpiceError as err:
                raise DatasheetError(f"run {name}: {err}") from None
            run_dir = Path(folder) / name / corner
            got = spice.run(run_dir, f"datasheet plot: {name} at {corner}", head, f".include {extracted}\n" + body,
                            files=written)
            log = run_dir / "run.log"
            try:
                printed = parse_results(log.read_text(errors="replace"), str(log))
            except SimError as err:
                raise DatasheetError(str(err)) from None
            if "post" in r:
                for key, values in run_post(r["post"], run_dir.resolve()).items():
                    printed.setdefault(key, []).extend(values)
            table = np.loadtxt(got["files"][written[0]].splitlines()) if written else None
            data[name][corner] = {"table": table, "printed": printed, "log": log}
    return data


def xy_points(plot, run):
    """(x, y) of an xy plot from its run's printed figures: as many of each, at least two, and
    no y at the deck's window (out never decided there)."""
    printed, log = run["printed"], run["log"]
    xs, ys = printed.get(plot["x"], []), printed.get(plot["y"], [])
    if len(xs) < 2 or len(xs) != len(ys):
        raise DatasheetError(f"{log}: {len(xs)} values of {plot['x']} and {len(ys)} of {plot['y']}: "
                             "not two or more points")
    for x, y in zip(xs, ys):
        if y >= plot["window"]:
            raise DatasheetError(f"{log}: {plot['y']} = {y:g} at {plot['x']} = {x:g} is the deck's window: "
                                 "out did not decide")
    return xs, ys


def ends_note(plot, run, rows):
    """An xy plot whose first and last points repeat a row's runs (ends_are_row: the ramp
    bench's delay at vlo and vhi) against that row's figures of the signoff run at the plot's
    corner (default tt), in the order printed: each within ENDS_REL, else a failure. Returns
    the line saying so."""
    row, corner = plot["ends_are_row"], plot.get("corner", "tt")
    _, ys = xy_points(plot, run)
    tt = [v for where, v, _, _ in rows.get(row, []) if where == corner]
    if len(tt) != 2:
        raise DatasheetError(f"row {row}: {len(tt)} figures at {corner} in the signoff run, not the 2 that the "
                             "plot's ends repeat")
    ends = [ys[0], ys[-1]]
    for got, want in zip(ends, tt):
        if want == 0 or abs(got - want) > ENDS_REL * abs(want):
            raise DatasheetError(f"{plot['image']}: its ends {ends[0]:g} and {ends[1]:g} are not row {row}'s {corner} "
                                 f"figures {tt[0]:g} and {tt[1]:g} of the signoff run (within {ENDS_REL:.0%})")
    return (f"The ends of the plot of {plot['y']} against {plot['x']} repeat the runs of row {row}: "
            f"{ends[0]:g} and {ends[1]:g} here, {tt[0]:g} and {tt[1]:g} in the signoff run at {corner} "
            f"(within {ENDS_REL:.0%}, which this writer holds).")


def repeat_note(plot, run, rows, limits):
    """A plot whose run repeats a row of the signoff run (repeats_row: the integrator's ramp
    run and its slope) at the plot's corner: the run's one figure of the row's name (the part
    of the row's figure after the bench's name) within ENDS_REL of the signoff run's one
    figure there, else a failure. Returns the line saying so."""
    row, corner = plot["repeats_row"], plot.get("corner", "tt")
    spec = next((s for s in limits["spec"] if s["name"] == row), None)
    if spec is None:
        raise DatasheetError(f"{plot['image']}: repeats_row {row!r} is no row of the limits")
    figure = spec["figure"].split(".", 1)[-1]
    got = run["printed"].get(figure, [])
    if len(got) != 1:
        raise DatasheetError(f"{run['log']}: {len(got)} values of {figure}, not the one that repeats row {row}")
    want = [v for where, v, _, _ in rows.get(row, []) if where == corner]
    if len(want) != 1:
        raise DatasheetError(f"row {row}: {len(want)} figures at {corner} in the signoff run, not one")
    if want[0] == 0 or abs(got[0] - want[0]) > ENDS_REL * abs(want[0]):
        raise DatasheetError(f"{plot['image']}: its run's {figure} {got[0]:g} is not row {row}'s {corner} figure "
                             f"{want[0]:g} of the signoff run (within {ENDS_REL:.0%})")
    return (f"The run of the plot at {corner} repeats row {row}: {figure} = {got[0]:.6g} here, {want[0]:.6g} in "
            f"the signoff run at {corner} (within {ENDS_REL:.0%}, which this writer holds).")


def block_window(block, sizing, limits, rows):
    """The block's own window section (bowgm.blocks.NAME.datasheet_window): {heading, lines,
    least, largest, own, points}. A block without that function, or one that cannot compute
    it, fails naming the block."""
    return block_hook(block, "window", sizing, limits, rows)


def block_hook(block, section, *args):
    """bowgm.blocks.NAME.datasheet_SECTION(*ARGS), the block's own [datasheet.SECTION]. A block
    without that function, and one that cannot compute it, fail naming the block."""
    func = f"datasheet_{section}"
    try:
        module = importlib.import_module(f"bowgm.blocks.{block['name']}")
    except ImportError:
        module = None
    compute = getattr(module, func, None)
    if compute is None:
        raise DatasheetError(f"{block['path']}: [datasheet.{section}], but bowgm.blocks.{block['name']} has no "
                             f"{func}")
    try:
        return compute(*args)
    except (ValueError, KeyError, TypeError) as err:
        raise DatasheetError(f"bowgm.blocks.{block['name']}.{func}: {err}") from None


def block_converter(block, sheet, limits, rows, run_dir):
    """The block's conversion section (bowgm.blocks.NAME.datasheet_converter) from the signoff
    run's folders of the converter's bench, RUN_DIR/spec/BENCH/CORNER, at each of its corners:
    {heading, lines, corners: {corner: {transitions, figures, vlo, vhi}}}. A folder that is
    missing, a block without that function, and one that cannot compute it, fail naming it."""
    conv = sheet["converter"]
    folders = {}
    for c in conv["corners"]:
        folder = Path(run_dir) / "spec" / conv["bench"] / c
        if not folder.is_dir():
            raise DatasheetError(f"{folder} is missing: the signoff run has no {conv['bench']} run at {c}")
        folders[c] = folder
    return block_hook(block, "converter", folders, limits, rows, conv["bench"])


def extraction(block, root=ROOT):
    """What the block's configuration extracts: EXTRACTED's words for its [[cell]]'s
    parasitics (default rc). A configuration without the block's cell, or another kind, fails."""
    config = spice.read_toml(Path(root) / block["config"], DatasheetError)
    cells = [c for c in config.get("cell", []) if c.get("name") == block["cell"]]
    if len(cells) != 1:
        raise DatasheetError(f"{block['config']}: {len(cells)} [[cell]] named {block['cell']}, not one")
    kind = cells[0].get("parasitics", "rc")
    if kind not in EXTRACTED:
        raise DatasheetError(f"{block['config']}: parasitics {kind!r} is none of {', '.join(EXTRACTED)}")
    return EXTRACTED[kind]


def draw(sheet, data, limits, window=None, converter=None):
    """Each plot of the sheet into doc/img/ (small PNGs, no software stamp), titles filled from
    the plot's corner's parameters; the window's plot (block_window's WINDOW); and the
    converter's plot at each of its corners (block_converter's CONVERTER: the transfer, INL and
    DNL)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    IMG.mkdir(parents=True, exist_ok=True)
    for plot in sheet["plot"]:
        params = spice.corner_of(limits, plot["corner"])["params"]
        run, title = data[plot["run"]][plot["corner"]], fill(plot["title"], params, f"{plot['image']}: title")
        if plot["kind"] == "bode":
            loop = run["table"]
            fig, (a1, a2) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=90, sharex=True)
            a1.semilogx(loop[:, 0], loop[:, 1])
            a1.axhline(0, color="grey", lw=0.5)
            a1.set_ylabel("|T| (dB)")
            a2.semilogx(loop[:, 2], loop[:, 3])
            a2.axhline(-180, color="grey", lw=0.5)
            a2.set_ylabel("arg T (deg)")
            a2.set_xlabel("frequency (Hz)")
            a1.set_title(title)
            for a in (a1, a2):
                a.grid(True, which="both", alpha=0.3)
        elif plot["kind"] == "time":
            d = run["table"]
            fig, ax = plt.subplots(figsize=(5, 2.8), dpi=90)
            ax.plot(d[:, 0] * 1e6, d[:, 1], label=plot["labels"][0])
            ax.plot(d[:, 2] * 1e6, d[:, 3], label=plot["labels"][1])
            for name in plot.get("hlines", []):
                if name not in params:
                    raise DatasheetError(f"{plot['image']}: hlines {name!r} is no parameter of corner {plot['corner']}")
                ax.axhline(params[name], color="grey", lw=0.6, ls="--")
                ax.annotate(name, (d[0, 0] * 1e6, params[name]), fontsize=7, color="grey",
                            xytext=(2, 2), textcoords="offset points")
            ax.set_xlabel("time (us)")
            ax.set_ylabel("V")
            ax.set_title(title)
            ax.legend(fontsize=7)
            ax.grid(True, alpha=0.3)
        else:
            xs, ys = xy_points(plot, run)
            fig, ax = plt.subplots(figsize=(5, 2.8), dpi=90)
            ax.plot(xs, ys, "o-")
            if plot.get("logx"):
                # a log axis labelled at the points themselves
                ax.set_xscale("log")
                ax.set_xticks(xs, [f"{x:g}" for x in xs])
                ax.minorticks_off()
            ax.set_xlabel(plot["xlabel"])
            ax.set_ylabel(plot["ylabel"])
            ax.set_title(title, fontsize=9)
            ax.grid(True, which="both", alpha=0.3)
        fig.tight_layout()
        fig.savefig(IMG / plot["image"], metadata={"Software": None})
        plt.close(fig)
    if window is not None:
        w = sheet["window"]
        names = [c for c, _ in window["points"]]
        fig, ax = plt.subplots(figsize=(5, 2.8), dpi=90)
        ax.axhspan(window["least"], window["largest"], color="tab:green", alpha=0.15, label="adc8's window")
        for i, v in enumerate(window["own"]):
            ax.axhline(v, color="grey", lw=0.6, ls="--", label="own row's limits" if i == 0 else None)
        ax.plot(range(len(names)), [v for _, v in window["points"]], "o", label=w["row"])
        ax.set_xticks(range(len(names)), names)
        ax.set_xlim(-0.5, len(names) - 0.5)
        ax.set_ylabel(w["ylabel"])
        ax.set_title(fill(w["title"], limits["corner"][0]["params"], f"{w['image']}: title"), fontsize=9)
        ax.legend(fontsize=7, loc="lower right")
        ax.grid(True, axis="y", alpha=0.3)
        fig.tight_layout()
        fig.savefig(IMG / w["image"], metadata={"Software": None})
        plt.close(fig)
    if converter is not None:
        conv = sheet["converter"]
        for c in conv["corners"]:
            draw_transfer(plt, converter["corners"][c], fill(conv["title"], dict(spice.corner_of(limits, c)["params"],
                                                                                 corner=c), f"{conv['image']}: title"),
                          IMG / conv["image"].replace("{corner}", c))


def draw_transfer(plt, got, title, path):
    """The transfer (code against vin: a step at each transition, the line through the end
    transitions beside it), INL at each transition and DNL of each code, one above the other."""
    ks = [k for k, _, _, _ in got["transitions"]]
    vs = [v for _, v, _, _ in got["transitions"]]
    inl = [i for _, _, i, _ in got["transitions"]]
    dnl = [(k, d) for k, _, _, d in got["transitions"] if d is not None]
    fig, (a1, a2, a3) = plt.subplots(3, 1, figsize=(5, 6.2), dpi=90)
    xs = [got["vlo"]] + vs + [got["vhi"]]
    a1.step(xs, [ks[0] - 1] + ks + [ks[-1]], where="post", lw=0.8, label="code")
    a1.plot([vs[0], vs[-1]], [ks[0], ks[-1]], color="grey", lw=0.6, ls="--", label="line through the end transitions")
    a1.set_xlabel("vin (V)")
    a1.set_ylabel("code")
    a1.legend(fontsize=7)
    a1.set_title(title, fontsize=9)
    a2.plot(ks, inl, ".-", ms=2, lw=0.6)
    a2.set_xlabel("transition k")
    a2.set_ylabel("INL (LSB)")
    a3.plot([k for k, _ in dnl], [d for _, d in dnl], ".-", ms=2, lw=0.6)
    a3.set_xlabel("code k")
    a3.set_ylabel("DNL (LSB)")
    for a in (a1, a2, a3):
        a.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, metadata={"Software": None})
    plt.close(fig)


def corners_words(sheet):
    """The corners that the sheet's plots are drawn at, in the order of their runs, then the
    converter section's."""
    seen = []
    for r in sheet["run"].values():
        seen += [c for c in r["corners"] if c not in seen]
    if sheet.get("converter"):
        seen += [c for c in sheet["converter"]["corners"] if c not in seen]
    return seen[0] if len(seen) == 1 else ", ".join(seen[:-1]) + " and " + seen[-1]


def text(block, sheet, limits, report, rows, sizing, run_line, compared, own_line, parts, plot_notes=(),
         window=None, converter=None):
    """The datasheet's text of BLOCK (bowgm.designs.load_block) and its SHEET (load_sheet).
    RUN_LINE names the signoff run (its stamp), COMPARED the run's inputs held equal to its
    commit, OWN_LINE this writer's run (the plots); PARTS the copied reports' lines ("beyond"
    where the sheet copies make beyond's report, "proof" where it copies the proof's table);
    PLOT_NOTES lines under the plots' heading; WINDOW the block's window section
    (block_window), where the sheet has one; CONVERTER the block's conversion section
    (block_converter), where the sheet has one."""
    name, f = block["name"], files(block["name"])
    dev = sizing["devices"]
    out = ["<!-- generated by make datasheet (python -m bowgm datasheet) from the signoff run; do not edit -->",
           f"# {block['cell']}: {block['title']} (SKY130)", "",
           f"Figures of the specification's rows: verdict {report['verdict']} of the signoff run. {run_line} "
           f"{len(compared)} of the run's inputs are files of that commit, and the sha256 that the run recorded "
           f"for each (report.json) equals that of the commit's file. Every figure is judged on the netlist extracted from the layout ({extraction(block)}), at each corner "
           f"of {f['limits']}.", "",
           f"Plots: {corners_words(sheet)}, the same extracted netlist, {sheet['plots_from']}. {own_line}", "",
           "## Pins", "", f"Subcircuit `{block['cell']} {' '.join(block['ports'])}` (this order in the schematic, the layout "
           f"labels, the LEF and views/{name}.sym).", "", "| pin | kind | use |", "|---|---|---|"]
    out += [f"| {p} | {KIND_WORDS[k]} | {u} |" for p, (k, u) in block["pins"].items()]
    out += ["", "## Conditions", "", "| corner | process | vdd (V) | temp (C) | res | cap |", "|---|---|---|---|---|---|"]
    for c in limits["corner"]:
        out.append(f"| {c['name']} | {c['process']} | {c['vdd']} | {c['temp']} | {c.get('res', 'nom')} | {c.get('cap', 'nom')} |")
    out += ["", fill(sheet["conditions"], limits["corner"][0]["params"], f"{block['path']}: datasheet.conditions"),
            "", "## Specification and the signed-off figures", ""]
    out += table(limits, rows, name)
    for note in sheet["notes"]:
        out += ["", note]
    if sheet["window"] is not None:
        if window is None:
            raise DatasheetError(f"{block['path']}: [datasheet.window] without its section")
        out += ["", f"## {window['heading']}", ""] + window["lines"]
        out += ["", f"![{sheet['window']['alt']}](img/{sheet['window']['image']})"]
    if sheet.get("converter") is not None:
        if converter is None:
            raise DatasheetError(f"{block['path']}: [datasheet.converter] without its section")
        conv = sheet["converter"]
        out += ["", f"## {converter['heading']}", ""] + converter["lines"]
        for c in conv["corners"]:
            out += ["", f"![{conv['alt'].replace('{corner}', c)}](img/{conv['image'].replace('{corner}', c)})"]
    if sheet["beyond"]:
        out += ["", "## Beyond the specification", "",
                "Copied from the report of `make beyond` (python -m bowgm beyond), which its own runs generate:", ""]
        out += parts["beyond"]
    if dev:
        out += ["", "## Sizes", "", f"From {f['sizing']} (bowgm size):", "",
                "| device | model | W (um) | L (um) | fingers |", "|---|---|---|---|---|"]
        for dname, d in dev.items():
            out.append(f"| {dname} | {d['model'].replace('sky130_fd_pr__', '')} | {d['w_um']:g} | {d['l_um']:g} | {d.get('nf', '')} |")
    else:
        # a block of subcells alone (adc8): its design's choices in place of devices
        out += ["", "## Sizes", "", f"No devices of its own: its subcells ({', '.join(block.get('subcells', []))}) "
                f"are sized by their own sizings. Its design, from {f['sizing']} (bowgm size):", "",
                "| choice | value |", "|---|---|"]
        out += [f"| {k} | {v} |" for k, v in sizing.get("design", {}).items()]
    out += ["", "## Proof", ""]
    if sheet["proof"] == "named":
        line = f"The sizer's predictions against ngspice on the schematic: {f['proof']} (make proof)"
        if sheet["mc"]:
            from bowgm.mc import SAMPLES
            line += f"; offset over {SAMPLES} mismatch samples: {f['mc']} (make mc)"
        out += [line + "."]
    else:
        out += [f"The sizer's predictions against ngspice on the schematic, copied from the report of "
                f"`python -m bowgm proof {name}` ({f['proof']}, make proof-{name}):", ""]
        out += parts["proof"]
    if sheet["plot"] or plot_notes:
        out += ["", "## Plots", ""]
    for note in plot_notes:
        out += [note, ""]
    for plot in sheet["plot"]:
        out += [f"![{plot['alt']}](img/{plot['image']})", ""]
    return "\n".join(out) + ("" if sheet["plot"] or plot_notes else "\n")


def main(argv):
    """python -m bowgm datasheet NAME"""
    if len(argv) != 2:
        print("usage: python -m bowgm datasheet NAME", file=sys.stderr)
        return 2
    name = argv[1]
    f = files(name)
    try:
        before = stamp.tree()
        block = load_block(name)
        sheet = load_sheet(block)
        limits = spice.load_limits(f["limits"])
        report, rows = read_run(name)
        made = read_stamp(f["report"], f["stamp"])
        compared = check_inputs(report.get("inputs", {}), made["before"]["commit"],
                                set(made["before"]["changed"]) | set(made["after"]["changed"]), git_blob, f["report"])
        run_line = stamp.line(made["command"], made["before"], made["after"])
        sizing = load_sizing(f["sizing"])
        parts = {"beyond": beyond_section(f["beyond"]) if sheet["beyond"] else None,
                 "proof": proof_section(f["proof"], name) if sheet["proof"] == "copied" else None}
        window = block_window(block, sizing, limits, rows) if sheet["window"] is not None else None
        converter = (block_converter(block, sheet, limits, rows, f["report"].parent)
                     if sheet["converter"] is not None else None)
        # a missing figure fails here, before any plot
        text(block, sheet, limits, report, rows, sizing, run_line, compared, "", parts, window=window,
             converter=converter)
        data = {}
        if sheet["run"]:
            extracted = Path(f"build/extracted/{block['cell']}.spice").resolve()
            extracted.unlink(missing_ok=True)
            done = subprocess.run(["signoff", "extract", block["config"], block["cell"]], capture_output=True,
                                  text=True)
            if done.returncode != 0 or not extracted.is_file():
                raise DatasheetError(f"signoff extract failed: {done.stdout[-300:]}{done.stderr[-300:]}")
            data = plot_runs(block, sheet, extracted, Path("build/datasheet") / name)
        notes = [ends_note(p, data[p["run"]][p["corner"]], rows) for p in sheet["plot"] if "ends_are_row" in p]
        notes += [repeat_note(p, data[p["run"]][p["corner"]], rows, limits) for p in sheet["plot"] if "repeats_row" in p]
        draw(sheet, data, limits, window, converter)
        own_line = stamp.line(f"python -m bowgm datasheet {name}", before, stamp.tree())
        f["out"].write_text(text(block, sheet, limits, report, rows, sizing, run_line, compared, own_line, parts, notes,
                                 window, converter))
    except (DatasheetError, DesignError, SizingError, spice.SpiceError, stamp.StampError, OSError, ValueError) as err:
        print(f"datasheet: {err}", file=sys.stderr)
        return 1
    images = [p["image"] for p in sheet["plot"]] + ([sheet["window"]["image"]] if sheet["window"] else [])
    if sheet["converter"]:
        images += [sheet["converter"]["image"].replace("{corner}", c) for c in sheet["converter"]["corners"]]
    print(f"datasheet: {f['out']} and {', '.join(str(IMG / i) for i in images)} written")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
