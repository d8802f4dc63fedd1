# ==============================================================================
# crossings.py   a block's rows judged at the specification's crossings
# ==============================================================================
import re
import subprocess
import sys
from pathlib import Path

from bowgm import stamp
from bowgm.spice import SpiceError, read_toml

PENDING = "signoff/pending"
RUNS = Path("build/crossings")
ROW_LINE = re.compile(r"^row (\w+), (met|missed): (.+)$")
BENCH_LINE = re.compile(r"^(\w+) (\w+): (.+)$")


class CrossingsError(Exception):
    """A crossings run that cannot serve: the message names the file or the run."""


def files(name):
    return {"config": f"signoff/crossings/{name}.toml", "block": f"signoff/{name}.toml",
            "limits": f"signoff/{name}.limits.toml", "report": f"doc/reports/crossings-{name}.md"}


def load(name):
    """The crossing corners (those of the crossings configuration that the specification does
    not name) and the benches of the rows judged there (every row without mismatch samples)."""
    f = files(name)
    for key in ("config", "block", "limits"):
        if not Path(f[key]).is_file():
            raise CrossingsError(f"{f[key]}: no such file")
    config = read_toml(f["config"], CrossingsError)
    block = read_toml(f["block"], CrossingsError)
    limits = read_toml(f["limits"], CrossingsError)
    if config.get("include") != f["block"]:
        raise CrossingsError(f"{f['config']}: must include {f['block']}")
    named = {c["name"] for c in limits.get("corner", [])}
    corners = [c for c in config.get("corner", []) if c.get("name") not in named]
    if not corners:
        raise CrossingsError(f"{f['config']}: no corner outside the specification's")
    stretch = {r["name"] for r in limits.get("spec", []) if r.get("stretch")}
    return {"corners": corners, "benches": row_benches(limits, block), "config": f["config"], "stretch": stretch}


def row_benches(limits, block):
    """Benches, in the configuration's order, that a row without samples reads."""
    known = [b["name"] for b in block.get("bench", [])]
    used = set()
    for row in limits.get("spec", []):
        figure = row.get("figure", "")
        if "." not in figure:
            raise CrossingsError(f"row {row.get('name')}: figure {figure!r} is not BENCH.NAME")
        if "samples" in row or figure.endswith("area_um2"):
            continue
        bench = figure.split(".")[0]
        if bench not in known:
            raise CrossingsError(f"row {row.get('name')}: no [[bench]] named {bench}")
        used.add(bench)
    return [b for b in known if b in used]


# ---- one corner ----------------------------------------------------------------
def parse(text, where):
    """The bench lines and signoff's word on each row from one `signoff sim` output."""
    rows, figures = [], []
    for line in text.splitlines():
        if line.startswith("row "):
            m = ROW_LINE.match(line)
            if not m:
                raise CrossingsError(f"{where}: unparsed row line: {line}")
            rows.append({"row": m.group(1), "word": m.group(2), "text": m.group(3)})
        elif BENCH_LINE.match(line) and "=" in line:
            figures.append(line)
    if not rows:
        raise CrossingsError(f"{where}: signoff judged no row; its output ends: {text.strip()[-300:]}")
    return rows, figures


def run_corner(info, corner, runs, cores=1):
    out = runs / corner
    cmd = ["signoff", "sim", info["config"], *info["benches"], "--corner", corner, "--samples", "0",
           "-j", str(cores), "--out", str(out)]
    try:
        done = subprocess.run(cmd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise CrossingsError("signoff is not on PATH") from None
    text = done.stdout + done.stderr
    rows, figures = parse(text, f"{' '.join(cmd)}")
    # a stretch row's miss gates nothing, so signoff then exits 0
    missed = any(r["word"] == "missed" and r["row"] not in info["stretch"] for r in rows)
    if done.returncode not in (0, 1) or (done.returncode == 1) != missed:
        raise CrossingsError(f"{' '.join(cmd)} exited {done.returncode}: {text.strip()[-400:]}")
    return {"corner": corner, "rows": rows, "figures": figures}


# ---- the pending list ----------------------------------------------------------
def pending_keys(name, path=PENDING):
    prefix = f"crossings:{name}:"
    return {line.split()[0] for line in Path(path).read_text().splitlines()
            if line.startswith(prefix)}


def against_pending(name, results, keys):
    """Misses not on the pending list, and listed rows that now hold or were not run."""
    problems, seen = [], set()
    for res in results:
        for row in res["rows"]:
            key = f"crossings:{name}:{row['row']}:{res['corner']}"
            seen.add(key)
            if row["word"] == "missed" and key not in keys:
                problems.append(f"{key}: missed and not on {PENDING}")
            if row["word"] == "met" and key in keys:
                problems.append(f"{key}: listed on {PENDING} but met")
    problems += [f"{key}: listed on {PENDING} but not run" for key in sorted(keys - seen)]
    return problems


# ---- report --------------------------------------------------------------------
def conditions(c):
    return f"{c['process']}, {c['vdd']} V, {c['temp']} C, R and C {c.get('res', 'nominal')}"


def report(name, info, results, made):
    lines = [f"# {name} at the crossings", "", made, "",
             f"Every row of signoff/{name}.limits.toml without mismatch samples, judged by `signoff sim "
             f"{info['config']}` on the extracted layout at the crossings below. The words met and missed "
             f"are signoff's. Misses stand on signoff/pending as crossings:{name}:ROW:CORNER.", "",
             "| corner | conditions |", "|---|---|"]
    lines += [f"| {c['name']} | {conditions(c)} |" for c in info["corners"]]
    lines += ["", "| corner | row | signoff's word |", "|---|---|---|"]
    for res in results:
        lines += [f"| {res['corner']} | {r['row']} | {r['word']}: {r['text']} |" for r in res["rows"]]
    lines += ["", "The benches' figures, as signoff printed them:", "", "```"]
    for res in results:
        lines += res["figures"]
    return "\n".join(lines + ["```", ""])


def main(argv):
    """python -m bowgm crossings NAME [--jobs N]"""
    # One signoff sim at a time, its benches on N cores: of five run at once on one
    # configuration, one printed no row, and alone it printed all seven.
    if len(argv) not in (2, 4) or (len(argv) == 4 and argv[2] != "--jobs"):
        print("usage: python -m bowgm crossings NAME [--jobs N]", file=sys.stderr)
        return 2
    name = argv[1]
    jobs = int(argv[3]) if len(argv) == 4 else 2
    command = f"make crossings-{name}"
    try:
        info = load(name)
        before = stamp.tree()
        runs = RUNS / name
        results = [run_corner(info, c["name"], runs, jobs) for c in info["corners"]]
        made = stamp.line(command, before, stamp.tree())
        Path(files(name)["report"]).write_text(report(name, info, results, made))
        problems = against_pending(name, results, pending_keys(name))
    except (CrossingsError, SpiceError, stamp.StampError, OSError) as err:
        print(f"crossings: {err}", file=sys.stderr)
        return 1
    for res in results:
        for r in res["rows"]:
            print(f"crossings: {name} {res['corner']} {r['row']} {r['word']}: {r['text']}")
    for p in problems:
        print(f"crossings: MISS {p}")
    print(f"crossings: wrote {files(name)['report']}")
    return 1 if problems else 0
