"""One ngspice run of the project's own (characterisation): its own run folder with a
one-thread .spiceinit, a corner header composed from a [[corner]] of the locked
specification as signoff composes it, and "name = value" results.

Corner composition (design review DR-2): the kit's `.lib ss` and `.lib ff` sections carry
nominal resistors and capacitors, so a corner is composed from the kit's
continuous/parameters_fet_<process>, parameters_res_<res> and parameters_cap_<cap> files with
models_global and the model files, in the order signoff writes them (seen in the run.sp of
`signoff sim`). ngspice's two default OpenMP threads stall on shared cores (design review
DR-9): every run folder holds `set num_threads=1`.
"""
import os
import resource
import shutil
import subprocess
import time
import tomllib
from pathlib import Path

from bowgm.sim import SimError, parse_results, require

# Kits of the specification's `kit` key that this module can compose, and their folder
# under $PDK_ROOT.
KITS = {"sky130": "sky130A"}
LEVELS = {None: ("nom", "typical"), "nom": ("nom", "typical"),
          "high": ("high", "high"), "low": ("low", "low")}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"


class SpiceError(Exception):
    """A run that cannot serve: the message names the run folder or the input."""


def read_toml(path, error=None):
    """A TOML file's contents; a missing or garbled file raises error (SpiceError by
    default) naming the file."""
    error = error or SpiceError
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as err:
        raise error(f"{path}: cannot read ({err.strerror})") from None
    except tomllib.TOMLDecodeError as err:
        raise error(f"{path}: garbled: {err}") from None


def load_limits(path):
    """The specification's kit and corners, from a limits file."""
    data = read_toml(path)
    if "kit" not in data or not data.get("corner"):
        raise SpiceError(f"{path}: no kit or no [[corner]]")
    return data


def load_study(path):
    """Study corners of the sizer's input (the [[study]] entries of designs/ota/spec.toml): corners
    the specification does not name, at which the sizer prints figures and judges nothing
    (architecture 2.4). Each has name, process, vdd "N V" and temp "N C"; res and cap stay
    nominal. A missing or garbled entry names its key."""
    data = read_toml(path)
    out = []
    for i, entry in enumerate(data.get("study", [])):
        where = f"{path}: study[{i}]"
        if set(entry) != {"name", "process", "vdd", "temp"}:
            raise SpiceError(f"{where} must hold exactly name, process, vdd and temp")
        if entry["process"] not in PROCESSES:
            raise SpiceError(f"{where}: unknown process {entry['process']!r}")
        values = {}
        for key, unit in (("vdd", "V"), ("temp", "C")):
            parts = str(entry[key]).split()
            if len(parts) != 2 or parts[1] != unit:
                raise SpiceError(f"{where}: {key} = {entry[key]!r} must read \"N {unit}\"")
            try:
                values[key] = float(parts[0])
            except ValueError:
                raise SpiceError(f"{where}: {key} = {entry[key]!r} is not a number") from None
        if values["vdd"] <= 0:
            raise SpiceError(f"{where}: vdd must be positive")
        out.append({"name": str(entry["name"]), "process": entry["process"], "study": True, **values})
    return out


def corner_of(limits, name):
    for c in limits["corner"]:
        if c.get("name") == name:
            return c
    raise SpiceError(f"no corner named {name}")


def combined(kit):
    """The kit's combined model folder, or an error naming the kit."""
    if kit not in KITS:
        raise SpiceError(f"kit {kit} is not a kit this project can simulate (known: {', '.join(KITS)})")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root) / KITS[kit] / "libs.tech" / "combined"
    if not path.is_dir():
        raise SpiceError(f"kit {kit}: no folder {path}")
    return path


def header(kit, corner):
    """The corner header: parameters, model files, temperature and vdd."""
    process = corner.get("process")
    if process not in PROCESSES:
        raise SpiceError(f"corner {corner.get('name')}: unknown process {process!r}")
    try:
        res_par, res_lib = LEVELS[corner.get("res")]
        cap_par, cap_lib = LEVELS[corner.get("cap")]
    except KeyError:
        raise SpiceError(f"corner {corner.get('name')}: res and cap must be high, low or absent") from None
    for key in ("vdd", "temp"):
        if not isinstance(corner.get(key), (int, float)):
            raise SpiceError(f"corner {corner.get('name')}: no number for {key}")
    k = combined(kit)
    c = k / "continuous"
    files = [c / f"parameters_fet_{process}.spice", c / f"parameters_res_{res_par}.spice",
             c / f"parameters_cap_{cap_par}.spice"]
    files += [c / f"models_{m}.spice" for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [k / "corners" / f"{process}.spice", k / "corners" / process / "specialized_cells.spice",
              k / "rescap" / f"res_{res_lib}__cap_{cap_lib}.spice",
              k / "rescap" / f"res_{res_lib}__cap_{cap_lib}__lin.spice"]
    for f in files:
        if not f.is_file():
            raise SpiceError(f"corner {corner['name']}: no kit file {f}")
    lines = [f"* corner {corner['name']}: process {process}, {corner['vdd']} V, {corner['temp']} C, "
             f"res {corner.get('res', 'nom')}, cap {corner.get('cap', 'nom')}"]
    lines += [f".param {p}" for p in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                                       "process_mc_factor=1", "mismatch_factor=1")]
    lines += [f".include {f}" for f in files]
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    for key, value in sorted(corner.get("params", {}).items()):
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def run(folder, title, head, body, names=(), files=()):
    """Write FOLDER/run.sp (title line, header, body) with its one-thread .spiceinit, run
    ngspice in FOLDER, and return the named results, the output files' texts, and the
    run's CPU and wall seconds. Any failure names the folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(f"* {title}\n{head}{body}")
    for f in files:
        (folder / f).unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    try:
        with open(folder / "run.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                                  stdout=log, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise SpiceError(f"{folder}: ngspice is not on PATH") from None
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0:
        raise SpiceError(f"{folder}: ngspice exited {done.returncode}; see {folder / 'run.log'}")
    errors = [line for line in text.splitlines() if "error" in line.lower() and "gmin" not in line.lower()]
    if errors:
        raise SpiceError(f"{folder}: ngspice error: {errors[0].strip()}")
    try:
        results = require(parse_results(text, str(folder / "run.log")), list(names), str(folder / "run.log"))
    except SimError as err:
        raise SpiceError(str(err)) from None
    out = {}
    for f in files:
        path = folder / f
        if not path.is_file():
            raise SpiceError(f"{folder}: the run wrote no {f}")
        out[f] = path.read_text()
    return {"results": results, "files": out, "cpu_s": cpu, "wall_s": wall}


def deck_body(deck):
    """A bench deck less its title line (run() writes its own); a missing deck names it."""
    path = Path(deck)
    if not path.is_file():
        raise SpiceError(f"{deck}: no such bench deck")
    return path.read_text().split("\n", 1)[1]


def run_deck(deck, cell_netlist, folder, names, kit, corner, title):
    """Run the bench DECK at CORNER (a [[corner]] dict) on the transistor netlist CELL_NETLIST,
    copied into FOLDER as ota.spice; return the named results."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(cell_netlist, folder / "ota.spice")
    head = header(kit, corner) + ".include ota.spice\n"
    return run(folder, title, head, deck_body(deck), names)["results"]
