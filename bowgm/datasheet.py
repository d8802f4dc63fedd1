"""A block's datasheet (architecture 5.8 and 12.5): doc/NAME-datasheet.md and its plots in doc/img/.

Written by `make datasheet` (python -m bowgm datasheet NAME) after `make signoff`: the
specification's rows with the figure of each corner of signoff/NAME.limits.toml (the columns
are that file's corners) from that run (build/signoff/NAME/spec/values.csv and report.json);
the command and commit of the run, from the stamp that the Makefile's signoff target seals
beside it (bowgm.stamp: the tree at the run's start and end, and the sha256 of its
report.json), checked against the run's own record of its inputs (report.json's sha256 of
each, against the stamped commit's files); make beyond's report (doc/reports/beyond-NAME.md,
the figures outside the specification's conditions, each with its run); the title and pins of
designs/NAME/block.toml; the sizes (designs/NAME/NAME.sizing.json); and three
plots at tt on the netlist signoff extracts from the layout (`signoff extract`): the loop gain
(the loop bench with its two AC runs written out), the follower's step and the wake-up from
power-down (the step and enable benches' transients), stamped with this writer's own commit.
The conditions line and the three plots are the amplifier's (the OTA's benches loop, step and
enable in benches/NAME/).

A row without a figure at one of the corners fails, naming the row and the corner, before any
file is written; so does a garbled values.csv, a run without its stamp, and a missing beyond
report.
"""
import hashlib
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

from bowgm import spice, stamp
from bowgm.designs import DesignError, load_block
from bowgm.sim import SimError, read_values
from bowgm.sizing import SizingError, load_sizing

COMMAND = "make datasheet"
IMG = Path("doc/img")
# pin kinds of block.toml as the datasheet names them
KIND_WORDS = {"supply": "supply", "in": "input", "out": "output"}
# Plot benches: each deck's body (benches/NAME/BENCH.sp) with the vectors to plot written out
# before .endc.
PLOTS = {
    "loop": "wrdata loop.txt tmag_db tph_deg",
    "step": "wrdata step.txt v(inp) v(out)",
    "enable": None,
}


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


def plot_runs(block, extracted, runs):
    """Run BLOCK's loop, step and enable decks at tt on the extracted netlist, writing the vectors."""
    limits = spice.load_limits(files(block)["limits"])
    head = spice.header(limits["kit"], spice.corner_of(limits, "tt"))
    data = {}
    for name, write in PLOTS.items():
        body = Path(f"benches/{block}/{name}.sp").read_text().split("\n", 1)[1]
        if name == "enable":
            # the first pass of the repeat (en rising from power-down) is the one to plot
            body = body.replace("  linearize v(out) v(inp)", "  if $held = 0\n    wrdata enable.txt v(en) v(out)\n  end\n  linearize v(out) v(inp)", 1)
            files = ("enable.txt",)
        else:
            body = body.replace(".endc", write + "\n.endc", 1)
            files = (f"{name}.txt",)
        got = spice.run(Path(runs) / name, f"datasheet plot: {name} at tt", head, f".include {extracted}\n" + body, files=files)
        data[name] = np.loadtxt(got["files"][files[0]].splitlines())
    return data


def plots(data):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    IMG.mkdir(parents=True, exist_ok=True)
    loop = data["loop"]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=90, sharex=True)
    a1.semilogx(loop[:, 0], loop[:, 1])
    a1.axhline(0, color="grey", lw=0.5)
    a1.set_ylabel("|T| (dB)")
    a2.semilogx(loop[:, 2], loop[:, 3])
    a2.axhline(-180, color="grey", lw=0.5)
    a2.set_ylabel("arg T (deg)")
    a2.set_xlabel("frequency (Hz)")
    a1.set_title("loop gain of the follower, tt, extracted layout")
    for a in (a1, a2):
        a.grid(True, which="both", alpha=0.3)
    fig.tight_layout()
    fig.savefig(IMG / "bode.png", metadata={"Software": None})
    plt.close(fig)
    for name, title, cols in (("step", "follower step vlo -> vhi -> vlo, tt, 2 pF", ("v(inp)", "v(out)")),
                              ("enable", "wake-up from power-down, input at vcm, tt", ("v(en)", "v(out)"))):
        d = data[name]
        fig, ax = plt.subplots(figsize=(5, 2.8), dpi=90)
        ax.plot(d[:, 0] * 1e6, d[:, 1], label=cols[0])
        ax.plot(d[:, 2] * 1e6, d[:, 3], label=cols[1])
        ax.set_xlabel("time (us)")
        ax.set_ylabel("V")
        ax.set_title(title)
        ax.legend(fontsize=7)
        ax.grid(True, alpha=0.3)
        fig.tight_layout()
        fig.savefig(IMG / f"{name}.png", metadata={"Software": None})
        plt.close(fig)


def text(block, limits, report, rows, sizing, run_line, compared, own_line, beyond):
    """The datasheet's text of BLOCK (bowgm.designs.load_block). RUN_LINE names the signoff
    run (its stamp), COMPARED the run's inputs held equal to its commit, OWN_LINE this
    writer's run (the plots), BEYOND the lines of make beyond's report."""
    name, f = block["name"], files(block["name"])
    dev = sizing["devices"]
    out = ["<!-- generated by make datasheet (python -m bowgm datasheet) from the signoff run; do not edit -->",
           f"# {block['cell']}: {block['title']} (SKY130)", "",
           f"Figures of the specification's rows: verdict {report['verdict']} of the signoff run. {run_line} "
           f"{len(compared)} of the run's inputs are files of that commit, and the sha256 that the run recorded "
           "for each (report.json) equals that of the commit's file. Every figure is judged on the netlist extracted from the layout (R and C), at each corner "
           f"of {f['limits']}.", "",
           f"Plots: tt, the same extracted netlist, the benches' own decks. {own_line}", "",
           "## Pins", "", f"Subcircuit `{block['cell']} {' '.join(block['ports'])}` (this order in the schematic, the layout "
           f"labels, the LEF and views/{name}.sym).", "", "| pin | kind | use |", "|---|---|---|"]
    out += [f"| {p} | {KIND_WORDS[k]} | {u} |" for p, (k, u) in block["pins"].items()]
    out += ["", "## Conditions", "", "| corner | process | vdd (V) | temp (C) | res | cap |", "|---|---|---|---|---|---|"]
    for c in limits["corner"]:
        out.append(f"| {c['name']} | {c['process']} | {c['vdd']} | {c['temp']} | {c.get('res', 'nom')} | {c.get('cap', 'nom')} |")
    p = limits["corner"][0]["params"]
    out += ["", f"Load {p['cload'] * 1e12:g} pF; input common mode {p['vcm']} V; follower step {p['vlo']} to {p['vhi']} V.",
            "", "## Specification and the signed-off figures", ""]
    out += table(limits, rows, name)
    out += ["", "Two figures under one row (slew_rate) are the rising, then the falling edge.", "",
            "## Beyond the specification", "",
            "Copied from the report of `make beyond` (python -m bowgm beyond), which its own runs generate:", ""]
    out += beyond
    out += ["", "## Sizes", "", f"From {f['sizing']} (bowgm size):", "",
            "| device | model | W (um) | L (um) | fingers |", "|---|---|---|---|---|"]
    for name, d in dev.items():
        out.append(f"| {name} | {d['model'].replace('sky130_fd_pr__', '')} | {d['w_um']:g} | {d['l_um']:g} | {d.get('nf', '')} |")
    out += ["", "## Proof", "", f"The sizer's predictions against ngspice on the schematic: {f['proof']} "
            f"(make proof); offset over 300 mismatch samples: {f['mc']} (make mc).", "",
            "## Plots", "", "![loop gain](img/bode.png)", "", "![step](img/step.png)", "", "![wake-up](img/enable.png)", ""]
    return "\n".join(out)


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
        limits = spice.load_limits(f["limits"])
        report, rows = read_run(name)
        made = read_stamp(f["report"], f["stamp"])
        compared = check_inputs(report.get("inputs", {}), made["before"]["commit"],
                                set(made["before"]["changed"]) | set(made["after"]["changed"]), git_blob, f["report"])
        run_line = stamp.line(made["command"], made["before"], made["after"])
        sizing = load_sizing(f["sizing"])
        beyond = beyond_section(f["beyond"])
        text(block, limits, report, rows, sizing, run_line, compared, "", beyond)  # a missing figure fails here, before any plot
        done = subprocess.run(["signoff", "extract", block["config"], block["cell"]], capture_output=True, text=True)
        extracted = Path(f"build/extracted/{block['cell']}.spice").resolve()
        if done.returncode != 0 or not extracted.is_file():
            raise DatasheetError(f"signoff extract failed: {done.stdout[-300:]}{done.stderr[-300:]}")
        data = plot_runs(name, extracted, "build/datasheet")
        plots(data)
        own_line = stamp.line(COMMAND, before, stamp.tree())
        f["out"].write_text(text(block, limits, report, rows, sizing, run_line, compared, own_line, beyond))
    except (DatasheetError, DesignError, SizingError, spice.SpiceError, stamp.StampError, OSError, ValueError) as err:
        print(f"datasheet: {err}", file=sys.stderr)
        return 1
    print(f"datasheet: {f['out']} and doc/img/bode.png, step.png, enable.png written")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
