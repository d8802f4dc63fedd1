"""The OTA's datasheet (architecture 5.8): doc/ota-datasheet.md and its plots in doc/img/.

Written by `make datasheet` (python -m bowgm datasheet) after `signoff run signoff/ota.toml`:
the specification's rows with every corner's figure from that run (build/signoff/ota/
spec/values.csv and report.json), the commit and command that made them, the sizes, the
proof's table, and three plots at tt on the netlist signoff extracts from the layout (`signoff
extract`): the loop gain (the loop bench with its two AC runs written out), the follower's
step and the wake-up from power-down (the step and enable benches' transients).
"""
import csv
import json
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from bowgm import spice
from bowgm.sizing import SizingError, load_sizing

REPORT = Path("build/signoff/ota/report.json")
VALUES = Path("build/signoff/ota/spec/values.csv")
LIMITS = Path("signoff/ota.limits.toml")
SIZING = Path("designs/ota/ota.sizing.json")
PROOF = Path("doc/reports/proof-ota.md")
OUT = Path("doc/ota-datasheet.md")
IMG = Path("doc/img")
PINS = [("vdd", "supply", "1.8 V nominal (1.62 to 1.98 V over the corners)"),
        ("vss", "supply", "ground; substrate"),
        ("inp", "input", "non-inverting input"),
        ("inn", "input", "inverting input"),
        ("out", "output", "output, 2 pF load; pulled to vss while en = 0"),
        ("en", "input", "enable, active high, 1.8 V logic; en = 0 powers the OTA down")]
# Plot decks: each bench's body with the vectors to plot written out before .endc.
PLOTS = {
    "loop": ("benches/loop.sp", "wrdata loop.txt tmag_db tph_deg"),
    "step": ("benches/step.sp", "wrdata step.txt v(inp) v(out)"),
    "enable": ("benches/enable.sp", None),
}


class DatasheetError(Exception):
    pass


def read_run():
    for path in (REPORT, VALUES):
        if not path.is_file():
            raise DatasheetError(f"{path} is missing: run `signoff run signoff/ota.toml` first")
    report = json.loads(REPORT.read_text())
    if "verdict" not in report or "checks" not in report:
        raise DatasheetError(f"{REPORT}: no verdict or checks")
    rows = {}
    with open(VALUES) as f:
        for r in csv.DictReader(f):
            try:
                rows.setdefault(r["row"], []).append((r["where"], float(r["value"]), r["unit"], r["netlist"]))
            except (KeyError, ValueError):
                raise DatasheetError(f"{VALUES}: garbled row {r}") from None
    return report, rows


def commit():
    def git(*args):
        return subprocess.run(["git", *args], capture_output=True, text=True).stdout.strip()
    head = git("rev-parse", "--short", "HEAD") or "unknown"
    dirty = git("status", "--porcelain", "--untracked-files=no")
    return head + (" with uncommitted changes" if dirty else "")


def table(limits, rows):
    out = ["| row | figure | limit | unit | tt | ss_hot | ff_cold | kind |", "|---|---|---|---|---|---|---|---|"]
    for spec in limits["spec"]:
        got = rows.get(spec["name"], [])
        limit = f"min {spec['min']:g}" if "min" in spec else f"max {spec['max']:g}"
        cells = []
        for corner in ("tt", "ss_hot", "ff_cold"):
            vals = [v for where, v, _, _ in got if where == corner]
            cells.append(" / ".join(f"{v:.4g}" for v in vals) if vals else "")
        if spec.get("samples") or spec["name"] == "area":
            cells = [" / ".join(f"{v:.4g} ({where})" for where, v, _, _ in got), "", ""]
        kind = "stretch" if spec.get("stretch") else "binding"
        out.append(f"| {spec['name']} | {spec['figure']} | {limit} | {spec['unit']} | " + " | ".join(cells) + f" | {kind} |")
    return out


def plot_runs(extracted, runs):
    """Run the loop, step and enable decks at tt on the extracted netlist, writing the vectors."""
    limits = spice.load_limits(LIMITS)
    head = spice.header(limits["kit"], spice.corner_of(limits, "tt"))
    data = {}
    for name, (deck, write) in PLOTS.items():
        body = Path(deck).read_text().split("\n", 1)[1]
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


def write(report, rows, sizing, made_by):
    limits = tomllib.loads(LIMITS.read_text())
    dev = sizing["devices"]
    out = ["<!-- generated by make datasheet (python -m bowgm datasheet) from the signoff run; do not edit -->",
           "# ota: two-stage Miller OTA with enable and power-down (SKY130)", "",
           f"Figures from `signoff run signoff/ota.toml` on commit {made_by}: verdict {report['verdict']}; "
           "every figure is judged on the netlist extracted from the layout (R and C), at each corner of "
           "signoff/ota.limits.toml. Plots: tt, same extracted netlist, the benches' own decks.", "",
           "## Pins", "", "Subcircuit `ota vdd vss inp inn out en` (this order in the schematic, the layout "
           "labels, the LEF and views/ota.sym).", "", "| pin | kind | use |", "|---|---|---|"]
    out += [f"| {p} | {k} | {u} |" for p, k, u in PINS]
    out += ["", "## Conditions", "", "| corner | process | vdd (V) | temp (C) | res | cap |", "|---|---|---|---|---|---|"]
    for c in limits["corner"]:
        out.append(f"| {c['name']} | {c['process']} | {c['vdd']} | {c['temp']} | {c.get('res', 'nom')} | {c.get('cap', 'nom')} |")
    p = limits["corner"][0]["params"]
    out += ["", f"Load {p['cload'] * 1e12:g} pF; input common mode {p['vcm']} V; follower step {p['vlo']} to {p['vhi']} V.",
            "", "## Specification and the signed-off figures", ""]
    out += table(limits, rows)
    out += ["", "Two figures under one row (slew_rate) are the rising, then the falling edge.", "",
            "## Sizes", "", "From designs/ota/ota.sizing.json (bowgm size):", "",
            "| device | model | W (um) | L (um) | fingers |", "|---|---|---|---|---|"]
    for name, d in dev.items():
        out.append(f"| {name} | {d['model'].replace('sky130_fd_pr__', '')} | {d['w_um']:g} | {d['l_um']:g} | {d.get('nf', '')} |")
    out += ["", "## Proof", "", "The sizer's predictions against ngspice on the schematic: doc/reports/proof-ota.md "
            "(make proof); offset over 300 mismatch samples: doc/reports/mc-ota.md (make mc).", "",
            "## Plots", "", "![loop gain](img/bode.png)", "", "![step](img/step.png)", "", "![wake-up](img/enable.png)", ""]
    OUT.write_text("\n".join(out))


def main(argv):
    try:
        report, rows = read_run()
        sizing = load_sizing(SIZING)
        done = subprocess.run(["signoff", "extract", "signoff/ota.toml", "ota"], capture_output=True, text=True)
        extracted = Path("build/extracted/ota.spice").resolve()
        if done.returncode != 0 or not extracted.is_file():
            raise DatasheetError(f"signoff extract failed: {done.stdout[-300:]}{done.stderr[-300:]}")
        data = plot_runs(extracted, "build/datasheet")
        plots(data)
        write(report, rows, sizing, commit())
    except (DatasheetError, SizingError, spice.SpiceError, OSError, ValueError) as err:
        print(f"datasheet: {err}", file=sys.stderr)
        return 1
    print(f"datasheet: {OUT} and doc/img/bode.png, step.png, enable.png written")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
