"""One bench run through `signoff sim`, and the reading of its "name = value" lines.

Standalone runs go through signoff (architecture 5.5): it supplies the corner, models,
parameters and netlist, so the project composes none of them a second time. The figures are
read from the bench's own ngspice log, where each deck echoes "name = value".
"""
import csv
import re
import subprocess
from pathlib import Path

RESULT = re.compile(r"^([A-Za-z_]\w*) = (.*)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class SimError(Exception):
    """A run that gave no usable figure: the message names the run or the log."""


def parse_results(text, where="log"):
    """The "name = value" lines of a bench log: each name with the list of its values, in
    the order printed (the step bench prints slew_vus once an edge).

    A result line whose value is not a number is an error: a figure that can't be read is
    never a pass or a zero."""
    found = {}
    for line in text.splitlines():
        m = RESULT.match(line.strip())
        if not m:
            continue
        name, value = m.group(1), m.group(2).strip()
        if not NUMBER.match(value):
            raise SimError(f"{where}: unparsed result line: {line.strip()!r}")
        found.setdefault(name, []).append(float(value))
    return found


def require(found, names, where="log"):
    """One value for each name. A missing name is an error; so is a name printed more than
    once with different values, where one value is expected."""
    missing = [n for n in names if n not in found]
    if missing:
        raise SimError(f"{where}: no value for {', '.join(missing)}")
    out = {}
    for n in names:
        if len(set(found[n])) > 1:
            raise SimError(f"{where}: {n} printed twice with different values")
        out[n] = found[n][0]
    return out


ROW = re.compile(r"^row (\w+), (met|missed|not measured)\b")


def outcome(returncode, stdout, where="signoff sim"):
    """What a `signoff sim` run says of itself: "met" (exit 0, every row met, or no row uses the
    bench), "missed" (exit 1, every row measured and at least one missed: the figures stand
    and are read), or a SimError for a run that gave no figure (a row not measured, an ngspice
    error, a missing file, an exit status other than 0 or 1, or exit 1 with no missed row)."""
    rows = []
    for line in stdout.splitlines():
        m = ROW.match(line.strip())
        if m:
            rows.append((m.group(1), m.group(2)))
        elif line.startswith("row "):
            raise SimError(f"{where}: unparsed row line: {line.strip()!r}")
    failed = [name for name, how in rows if how == "not measured"]
    if failed:
        raise SimError(f"{where}: no figure for {', '.join(failed)}: {stdout.strip()[-600:]}")
    if returncode == 0 and all(how == "met" for _, how in rows):
        return "met"            # a bench that no row uses prints no row line
    if returncode == 1 and rows and any(how == "missed" for _, how in rows):
        return "missed"
    raise SimError(f"{where} exited {returncode}: {stdout.strip()[-600:]}")


def sim(bench, corner, names, config="signoff/ota.toml", schematic=True, root=".", every=False,
        samples=None):
    """Run BENCH at CORNER with `signoff sim` and return the named figures: one value each,
    or with every=True each name's list of values. A row that the run missed leaves its
    figures standing (the proof compares them); a run that gave no figure is a SimError."""
    cmd = ["signoff", "sim", config, bench, "--corner", corner]
    if schematic:
        cmd.append("--schematic")
    if samples is not None:
        cmd += ["--samples", str(samples)]
    try:
        done = subprocess.run(cmd, cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimError("signoff is not on PATH") from None
    name = Path(config).stem
    log = Path(root) / "build" / "signoff" / f"{name}.sim.{bench}" / "spec" / bench / corner / "run.log"
    outcome(done.returncode, done.stdout + done.stderr, " ".join(cmd))
    if not log.is_file():
        raise SimError(f"{log}: no log of the run")
    found = parse_results(log.read_text(), str(log))
    # a bench's post script (signoff's post =) prints its figures into post.log beside run.log
    post = log.parent / "post.log"
    if post.is_file():
        for name, values in parse_results(post.read_text(), str(post)).items():
            found.setdefault(name, []).extend(values)
    if every:
        require({n: v[:1] for n, v in found.items()}, names, str(log))
        return {n: found[n] for n in names}
    return require(found, names, str(log))


def netlist(bench, config="signoff/ota.toml", root=".", cell="ota"):
    """The netlist of CELL that the last `signoff sim CONFIG BENCH` simulated: Magic's
    extraction without --schematic, the schematic with it (signoff keeps it in the run's
    netlists/ folder)."""
    name = Path(config).stem
    return Path(root) / "build" / "signoff" / f"{name}.sim.{bench}" / "netlists" / f"{cell}.spice"


VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]


def read_values(path):
    """signoff's spec/values.csv (every figure a run judged, a line each, for datasheets):
    a list of {row, where, value, unit, netlist} with value a float. A missing file, another
    header, a short or long line, or a value that is not a number is an error naming the file
    and line."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split(",") != VALUES_COLUMNS:
        raise SimError(f"{path}: garbled header {lines[0] if lines else ''!r}, not {','.join(VALUES_COLUMNS)}")
    out = []
    for number, fields in enumerate(csv.reader(lines[1:]), 2):
        if len(fields) != len(VALUES_COLUMNS) or not NUMBER.match(fields[2].strip()):
            raise SimError(f"{path}: garbled row at line {number}: {','.join(fields)!r}")
        row = dict(zip(VALUES_COLUMNS, fields))
        row["value"] = float(row["value"])
        out.append(row)
    if not out:
        raise SimError(f"{path}: no figures")
    return out


def split_where(where):
    """'ff_cold cload=1e-12 vcm=0.7' -> ('ff_cold', {'cload': 1e-12, 'vcm': 0.7}); a token that
    is not NAME=NUMBER is an error."""
    corner, *rest = where.split(" ")
    at = {}
    for token in rest:
        name, _, value = token.partition("=")
        if not name or not NUMBER.match(value):
            raise SimError(f"where {where!r}: unparsed {token!r}")
        at[name] = float(value)
    return corner, at
