"""Device characterisation tables per corner (architecture 5.1), and their checks.

Corners come from the locked specifications (every signoff/*.limits.toml: the blocks share
their corners, and two files that define one corner differently are an error naming both),
never from a list of bowgm's own; each run composes its corner as signoff does (bowgm.spice).
Study corners and lengths come from the blocks' spec files (every designs/*/spec.toml): their
[[study]] corners, and the union of every `l_*` list of their [search] sections, so that each
block's search finds the lengths it lists (architecture 12.5).

Per device, L and corner, one ngspice run sweeps VGS from 0 to 1.8 V in 10 mV at VDS = 0.9 V,
at VSB = 0 and at VSB = 0.3 V (magnitudes for the pfets: source at 0, drain, gate and bulk
mirrored), reading ID, gm, gds and the capacitances of the device. Extraction, defined here
once and written in every table's header:
- Vt and muCox from a line fit of sqrt(2 ID L/W) against VGS over the points where gm/ID
  lies in [5, 10] /V (square law, One- and Two-Transistor Amplifiers: common source);
- lambda = gds/ID at VDS = 0.9 V and Veff = 2 ID/gm = 0.2 V (interpolated in VGS);
- gamma = (Vt(VSB = 0.3 V) - Vt(0)) / (sqrt(2 phiF + 0.3) - sqrt(2 phiF)), 2 phiF = 0.8 V;
- the lookup table: VGS, ID, gm, gds, gm/ID, ID/(W/L) and the capacitances at each VGS (ID
  and gm also at VSB = 0.3 V).
Capacitances (the C1 and C2 of the two-stage amplifier, Operational Amplifier, section III)
from ngspice's BSIM4 instance readouts, which are intrinsic only: [cgg], [cgd] and [cdd] hold
no overlap and no junction, [cgdo] and [cgso] are the overlaps, [capbd] the drain junction.
So cgg_f is [cgg] (intrinsic, as the sizer has read it so far), cgg_tot_f = [cgg] + [cgdo] +
[cgso], cgd_f = [cgdo] - [cgd] and cdd_f = [cdd] + [cgdo] + [capbd]; make check-tables holds
them against an .ac run. The device carries AD, AS, PD and PS as the schematic writes them.
Per corner, one run more gives the passives: res_xhigh_po_0p35 at L = 10 and 20 um (DC),
whose slope times the drawn width 0.35 um is the sheet resistance per drawn square and whose
intercept is the two ends; cap_mim_m3_1 squares of 5, 10 and 20 um (AC at 1 MHz), fitted as
C = c_area A + c_perim P + c_0.
"""
import csv
import io
import math
import os
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from bowgm import designs
from bowgm.spice import SpiceError, combined, corner_of, header, load_limits, load_study, read_toml, run

# The locked specifications whose corners the tables cover (architecture 12.5).
LIMITS = "signoff/*.limits.toml"
CORNER_KEYS = ("process", "vdd", "temp", "res", "cap")
DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
           "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt")
W_UM = 10.0
NF = 2
# Source and drain diffusions as the schematic writes them (sky130-hdl21's Sky130MosParams, in
# netlist/build.py): the drain junction in cdd_f is the one the schematic's devices carry.
GEOMETRY = ("ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' "
            "pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)'")
VDS = 0.9
VSB = 0.3
PHI2 = 0.8            # 2 phiF assumed for gamma, V
GMID_FIT = (5.0, 10.0)
VEFF_LAMBDA = 0.2
STEP = 0.01
RES_L_UM = (10.0, 20.0)
RES_W_UM = 0.35
MIM_SIDES_UM = (5.0, 10.0, 20.0)
MIM_HZ = 1e6
PLOT_L_UM = 1.0            # the gm/ID plot of doc/reports/devices.md
SUMMARY_COLUMNS = ("device", "l_um", "corner", "vt_v", "mucox_ua_v2", "lambda_per_v", "gamma_sqrt_v",
                   "vt_vsb03_v")
PASSIVE_COLUMNS = ("corner", "rsh_ohm_sq", "r_ends_ohm", "cmim_area_ff_um2", "cmim_perim_ff_um", "cmim_0_ff")
LOOKUP_COLUMNS = ("vgs_v", "id_a", "gm_s", "gds_s", "gm_id_per_v", "id_wl_a",
                  "id_vsb03_a", "gm_vsb03_s", "cgg_f", "cgg_tot_f", "cgd_f", "cdd_f", "cdg_f")
# BSIM4 readouts of the sweep: the first four as magnitudes, the capacitances signed.
READOUTS = ("id", "gm", "gds", "cgg", "cgd", "cdd", "cgdo", "cgso", "capbd", "cdg")


class TableError(Exception):
    """A table that is missing, garbled or of another corner: the message names the file."""


def short(model):
    return model.replace("sky130_fd_pr__", "")


def lname(l_um):
    return f"l{l_um:g}".replace(".", "p")


def is_p(model):
    return "pfet" in model


# ---------------------------------------------------------------- lengths


def limits_paths(root="."):
    """Every locked limits file, signoff/*.limits.toml, relative to root, in name order."""
    found = sorted(p.relative_to(root).as_posix() for p in Path(root).glob(LIMITS))
    if not found:
        raise SpiceError(f"no {LIMITS} under {Path(root).resolve()}: the tables take their corners from them")
    return found


def all_corners(paths):
    """The kit and the corners of every limits file in PATHS: {"kit", "corner": [...], "files"},
    each corner once, in the order first met. A kit or a corner (process, vdd, temp, res,
    cap) that two files give differently is an error naming both files."""
    kit, first_kit, corners, where = None, None, {}, {}
    for path in paths:
        data = load_limits(path)
        if kit is None:
            kit, first_kit = data["kit"], path
        elif data["kit"] != kit:
            raise SpiceError(f"{first_kit} and {path} disagree on the kit: {kit} against {data['kit']}")
        for c in data["corner"]:
            name = c.get("name")
            if name not in corners:
                corners[name], where[name] = c, path
                continue
            a, b = ({k: c0.get(k, "nom") if k in ("res", "cap") else c0.get(k) for k in CORNER_KEYS}
                    for c0 in (corners[name], c))
            if a != b:
                diff = ", ".join(f"{k} {a[k]} against {b[k]}" for k in CORNER_KEYS if a[k] != b[k])
                raise SpiceError(f"{where[name]} and {path} disagree on corner {name}: {diff}")
    return {"kit": kit, "corner": list(corners.values()), "files": list(paths)}


def all_study(paths):
    """The study corners of every spec file in PATHS, each once with the file that names it
    ("spec"); one name defined differently in two files is an error naming both."""
    out, where = {}, {}
    for path in paths:
        for c in load_study(path):
            name = c["name"]
            if name in out and {k: v for k, v in out[name].items() if k != "spec"} != c:
                raise SpiceError(f"{where[name]} and {path} disagree on study corner {name}")
            if name not in out:
                out[name], where[name] = {**c, "spec": str(path)}, path
    return list(out.values())


def table_lengths(spec_paths=None):
    """{L in um: [(spec file, list name), ...]}, sorted by L: the union of every `l_*` list of
    the [search] sections of spec_paths (default every designs/*/spec.toml). Each entry reads
    "N um". An empty [search] is a block that searches no device of its own (the integrator,
    adc8) and adds no length; a spec without [search], a [search] with other keys but no l_*
    list, or a value that is not a positive length in um, names the file and key."""
    found = {}
    for path in (spec_paths if spec_paths is not None else designs.spec_paths(".")):
        data = read_toml(path)
        search = data.get("search")
        if not isinstance(search, dict):
            raise SpiceError(f"{path}: no [search] section: make char takes its lengths from its l_* lists")
        keys = [k for k in search if k.startswith("l_")]
        if not search:
            continue
        if not keys:
            raise SpiceError(f"{path}: [search] lists no lengths (no l_* key)")
        for key in keys:
            values = search[key]
            if not isinstance(values, list) or not values:
                raise SpiceError(f"{path}: search.{key} must be a list of lengths such as [\"1 um\", \"2 um\"]")
            for raw in values:
                m = re.fullmatch(r"\s*([-+0-9.eE]+)\s*um\s*", raw) if isinstance(raw, str) else None
                try:
                    l_um = float(m.group(1)) if m else None
                except ValueError:
                    l_um = None
                if l_um is None or not (math.isfinite(l_um) and l_um > 0):
                    raise SpiceError(f"{path}: search.{key} holds {raw!r}, not a positive length \"N um\"")
                where = found.setdefault(l_um, [])
                if (str(path), key) not in where:
                    where.append((str(path), key))
    return dict(sorted(found.items()))


def length_line(l_um, sources):
    """The table header's account of where its L came from."""
    return f"length: L = {l_um:g} um, listed by " + "; ".join(
        f"{p} [search] " + ", ".join(k for q, k in sources if q == p) for p in dict.fromkeys(q for q, _ in sources))


# ---------------------------------------------------------------- sweeps


def mos_body(model, l_um):
    """The sweep deck's body: VGS at VSB = 0, then at VSB = 0.3 V, each written to a file."""
    sign = -1 if is_p(model) else 1
    dev = f"@m.x1.m{model}"
    vecs = " ".join(f"{dev}[{p}]" for p in READOUTS)
    return f"""vd d 0 {sign * VDS}
vg g 0 0
vb b 0 0
x1 d g 0 b {model} w={W_UM:g} l={l_um:g} nf={NF} {GEOMETRY}
.control
set wr_singlescale
set wr_vecnames
save {vecs}
dc vg 0 {sign * 1.8} {sign * STEP}
wrdata vsb0.txt {vecs}
alter vb dc={-sign * VSB}
dc vg 0 {sign * 1.8} {sign * STEP}
wrdata vsb03.txt {vecs}
.endc
.end
"""


def read_sweep(text, where):
    """Columns of a wrdata file: |VGS|, |ID|, gm, gds, cgg, then the signed readouts cgd, cdd,
    cgdo, cgso and capbd; a garbled line names the run."""
    rows = []
    lines = text.strip().splitlines()
    for line in lines[1:]:
        try:
            x = [float(v) for v in line.split()]
        except ValueError:
            raise SpiceError(f"{where}: unparsed sweep line {line.strip()!r}") from None
        if len(x) != 1 + len(READOUTS):
            raise SpiceError(f"{where}: sweep line with {len(x)} columns, not {1 + len(READOUTS)}")
        rows.append([abs(v) for v in x[:5]] + x[5:])
    want = round(1.8 / STEP) + 1
    if len(rows) != want:
        raise SpiceError(f"{where}: {len(rows)} sweep points, not {want}")
    return np.array(rows)


def sweep(kit, corner, model, l_um, folder):
    head = header(kit, corner)
    got = run(folder, f"char: {model} W={W_UM:g} L={l_um:g} nf={NF} at {corner['name']}", head,
              mos_body(model, l_um), files=("vsb0.txt", "vsb03.txt"))
    return (read_sweep(got["files"]["vsb0.txt"], folder), read_sweep(got["files"]["vsb03.txt"], folder))


# ---------------------------------------------------------------- extraction


def fit_vt(vgs, idd, gm, l_um, w_um=W_UM):
    """Vt and muCox from sqrt(2 ID L/W) against VGS where gm/ID lies in GMID_FIT."""
    with np.errstate(divide="ignore", invalid="ignore"):
        gmid = np.where(idd > 0, gm / idd, 0.0)
    sel = (gmid >= GMID_FIT[0]) & (gmid <= GMID_FIT[1])
    if sel.sum() < 3:
        raise SpiceError(f"only {sel.sum()} points with gm/ID in {GMID_FIT}: no fit")
    y = np.sqrt(2 * idd[sel] * l_um / w_um)
    a, b = np.polyfit(vgs[sel], y, 1)
    return -b / a, a * a


def at_veff(vgs, idd, gm, values, veff=VEFF_LAMBDA):
    """values interpolated at the VGS where 2 ID/gm = veff (the gm/ID sweep rises as VGS falls)."""
    with np.errstate(divide="ignore", invalid="ignore"):
        v = np.where(gm > 0, 2 * idd / gm, np.inf)
    above = np.nonzero(v >= veff)[0]
    i = above[0] if len(above) else None
    if i is None or i == 0:
        raise SpiceError(f"Veff = {veff} V is not inside the sweep")
    f = (veff - v[i - 1]) / (v[i] - v[i - 1])
    return values[i - 1] + f * (values[i] - values[i - 1]), vgs[i - 1] + f * (vgs[i] - vgs[i - 1])


def capacitances(s0):
    """cgg_f, cgg_tot_f, cgd_f, cdd_f and cdg_f per sweep point (see the module's docstring)."""
    _, _, _, _, cgg, cgd, cdd, cgdo, cgso, capbd, cdg = s0.T
    return np.array([cgg, cgg + cgdo + cgso, cgdo - cgd, cdd + cgdo + capbd, cgdo - cdg]).T


def extract(s0, s3, l_um):
    vgs, idd, gm, gds = s0.T[:4]
    vt, mucox = fit_vt(vgs, idd, gm, l_um)
    lam, _ = at_veff(vgs, idd, gm, gds / np.maximum(idd, 1e-30))
    vt3, _ = fit_vt(s3[:, 0], s3[:, 1], s3[:, 2], l_um)
    gamma = (vt3 - vt) / (math.sqrt(PHI2 + VSB) - math.sqrt(PHI2))
    return {"vt_v": vt, "mucox_ua_v2": mucox * 1e6, "lambda_per_v": lam, "gamma_sqrt_v": gamma, "vt_vsb03_v": vt3}


# ---------------------------------------------------------------- passives


def passive_body():
    lines = []
    for i, l in enumerate(RES_L_UM):
        lines.append(f"vr{i} r{i} 0 1")
        lines.append(f"xr{i} r{i} 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={l:g}")
    for i, a in enumerate(MIM_SIDES_UM):
        lines.append(f"vc{i} c{i} 0 dc 0 ac 1")
        lines.append(f"xc{i} c{i} 0 sky130_fd_pr__cap_mim_m3_1 w={a:g} l={a:g}")
    ctl = [".control", "op"]
    ctl += [f"let r{i}_ohm = -1/i(vr{i})" for i in range(len(RES_L_UM))]
    ctl += [f'echo "r{i}_ohm = $&r{i}_ohm"' for i in range(len(RES_L_UM))]
    ctl += [f"ac lin 1 {MIM_HZ:g} {MIM_HZ:g}"]
    ctl += [f"let c{i}_ff = abs(i(vc{i}))/(2*pi*{MIM_HZ:g})*1e15" for i in range(len(MIM_SIDES_UM))]
    ctl += [f'echo "c{i}_ff = $&c{i}_ff"' for i in range(len(MIM_SIDES_UM))]
    ctl += [".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def passives(kit, corner, folder):
    names = [f"r{i}_ohm" for i in range(len(RES_L_UM))] + [f"c{i}_ff" for i in range(len(MIM_SIDES_UM))]
    got = run(folder, f"char: res_xhigh_po_0p35 and cap_mim_m3_1 at {corner['name']}", header(kit, corner),
              passive_body(), names=names)["results"]
    r = [got[f"r{i}_ohm"] for i in range(len(RES_L_UM))]
    slope = (r[1] - r[0]) / (RES_L_UM[1] - RES_L_UM[0])
    a = np.array([[s * s, 4 * s, 1.0] for s in MIM_SIDES_UM])
    c = np.array([got[f"c{i}_ff"] for i in range(len(MIM_SIDES_UM))])
    ca, cp, c0 = np.linalg.solve(a, c)
    return {"rsh_ohm_sq": slope * RES_W_UM, "r_ends_ohm": r[0] - slope * RES_L_UM[0],
            "cmim_area_ff_um2": ca, "cmim_perim_ff_um": cp, "cmim_0_ff": c0}


# ---------------------------------------------------------------- tables


def describe(kit, corner):
    res, cap = corner.get("res", "nom"), corner.get("cap", "nom")
    study = f"; a study corner of {corner['spec']}, not in the specification" if corner.get("study") else ""
    return [
        f"corner: {corner['name']} (process {corner['process']}, vdd {corner['vdd']} V, temp {corner['temp']} C, "
        f"res {res}, cap {cap}{study})",
        f"kit: {kit}; composed from $PDK_ROOT/{combined_rel(kit)}/continuous/parameters_fet_{corner['process']}.spice, "
        f"parameters_res_{res}.spice, parameters_cap_{cap}.spice, models_global.spice",
    ]


def combined_rel(kit):
    return os.path.relpath(combined(kit), os.environ["PDK_ROOT"])


RULES = [
    "generator: bowgm char (python -m bowgm char); do not edit",
    f"sweep: VGS 0 to 1.8 V in {STEP * 1e3:g} mV at VDS = {VDS} V, VSB = 0 and {VSB} V (pfet: magnitudes)",
    f"vt, mucox: line fit of sqrt(2 ID L/W) against VGS where gm/ID is in [{GMID_FIT[0]:g}, {GMID_FIT[1]:g}] /V",
    f"lambda: gds/ID at VDS = {VDS} V and Veff = 2 ID/gm = {VEFF_LAMBDA} V",
    f"gamma: (Vt(VSB = {VSB} V) - Vt(0))/(sqrt(2phiF + {VSB}) - sqrt(2phiF)), 2phiF = {PHI2} V",
]


CAP_RULES = [
    "cgg: BSIM4 readout [cgg], the intrinsic gate capacitance without the overlaps; "
    "cgg_tot = [cgg] + [cgdo] + [cgso], the gate's capacitance to ac ground with both overlaps",
    "cgd = [cgdo] - [cgd]: gate to drain with the overlap; cdd = [cdd] + [cgdo] + [capbd]: the drain's "
    "capacitance to ac ground with the overlap and the drain junction",
    "cdg = [cgdo] - [cdg]: the charge the drain takes per volt on the gate (the drain current's "
    "capacitive part with the gate driven), the overlap included",
    "junction: AD = int((nf+1)/2) (W/nf) 0.29 um and PD = 2 int((nf+1)/2) (W/nf + 0.29 um), as the schematic "
    "writes them; for even nf AD/W = 0.145 um and PD/W = 1 + 0.29 um nf/W, so per um of W the junction holds "
    f"for any even nf at the table's fingers (W/nf = {W_UM / NF:g} um); an odd nf has an outer drain strip "
    "(nf = 1: AD/W = 0.29 um, twice the even figure)",
]


def fmt(x):
    return f"{x:.6e}"


def lookup_text(kit, corner, model, l_um, s0, s3, sources):
    head = RULES + CAP_RULES + describe(kit, corner) + [
        f"device: {model}, L = {l_um:g} um, W = {W_UM:g} um, nf = {NF}", length_line(l_um, sources)]
    buf = io.StringIO()
    buf.write("".join(f"# {h}\n" for h in head))
    w = csv.writer(buf, lineterminator="\n")
    w.writerow(LOOKUP_COLUMNS)
    for row, row3, caps in zip(s0, s3, capacitances(s0)):
        vgs, idd, gm, gds = row[:4]
        id3, gm3 = row3[1:3]
        gmid = gm / idd if idd > 0 else 0.0
        w.writerow([f"{vgs:.3f}"] + [fmt(x) for x in (idd, gm, gds, gmid, idd / (W_UM / l_um), id3, gm3, *caps)])
    return buf.getvalue()


def lengths_line(lengths):
    files = list(dict.fromkeys(p for where in lengths.values() for p, _ in where))
    return ("lengths: " + ", ".join(f"{l_um:g}" for l_um in lengths) + " um, the union of the l_* lists of [search] in "
            + ", ".join(files))


def corners_line(kit, limits):
    line = f"kit: {kit}; corners of {', '.join(limits['files'])}: " + ", ".join(c["name"] for c in limits["corner"])
    for spec in dict.fromkeys(c["spec"] for c in limits.get("study", [])):
        line += f"; study corners of {spec}: " + ", ".join(c["name"] for c in limits["study"] if c["spec"] == spec)
    return line


def summary_text(kit, limits, rows, lengths):
    head = RULES + [corners_line(kit, limits), f"devices at W = {W_UM:g} um, nf = {NF}", lengths_line(lengths)]
    return table_text(kit, limits, head, SUMMARY_COLUMNS,
                      [[r["device"], f"{r['l_um']:g}", r["corner"]] + [fmt(r[k]) for k in SUMMARY_COLUMNS[3:]]
                       for r in rows])


def passives_text(kit, limits, rows):
    head = ["generator: bowgm char (python -m bowgm char); do not edit",
            corners_line(kit, limits),
            f"rsh: res_xhigh_po_0p35 at L = {RES_L_UM[0]:g} and {RES_L_UM[1]:g} um, 1 V DC; slope dR/dL times the drawn "
            f"width {RES_W_UM} um (ohm per drawn square); r_ends: the intercept at L = 0",
            "cmim: cap_mim_m3_1 squares of " + ", ".join(f"{s:g}" for s in MIM_SIDES_UM)
            + f" um, AC at {MIM_HZ:g} Hz; C = c_area A + c_perim P + c_0"]
    return table_text(kit, limits, head, PASSIVE_COLUMNS,
                      [[r["corner"]] + [fmt(r[k]) for k in PASSIVE_COLUMNS[1:]] for r in rows])


def table_text(kit, limits, head, columns, rows):
    """A summary table: HEAD and each corner's description as '# ' lines, then the CSV."""
    head = head + [d for c in limits["corner"] + limits.get("study", []) for d in describe(kit, c)]
    buf = io.StringIO()
    buf.write("".join(f"# {h}\n" for h in head))
    w = csv.writer(buf, lineterminator="\n")
    w.writerow(columns)
    w.writerows(rows)
    return buf.getvalue()


def _one(job):
    kind, kit, corner, model, l_um, folder = job
    if kind == "mos":
        return job, sweep(kit, corner, model, l_um, folder)
    return job, passives(kit, corner, folder)


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def make_tables(out, runs, limits_files=None, specs=None):
    """Run every sweep and write the tables into OUT; run folders under RUNS. The corners are
    those of the limits files (default every signoff/*.limits.toml), then the study corners of
    the spec files (default every designs/*/spec.toml); the lengths are those that the
    [search] sections of the spec files list."""
    specs = designs.spec_paths(".") if specs is None else specs
    limits = all_corners(limits_paths() if limits_files is None else limits_files)
    limits["study"] = all_study(specs)
    lengths = table_lengths(specs)
    kit = limits["kit"]
    out, runs = Path(out), Path(runs)
    jobs = []
    for c in limits["corner"] + limits["study"]:
        for model in DEVICES:
            for l_um in lengths:
                jobs.append(("mos", kit, c, model, l_um, str(runs / f"{short(model)}_{lname(l_um)}_{c['name']}")))
        jobs.append(("passives", kit, c, None, None, str(runs / f"passives_{c['name']}")))
    with ProcessPoolExecutor(workers()) as pool:
        done = dict((job[5], res) for job, res in pool.map(_one, jobs))
    out.mkdir(parents=True, exist_ok=True)
    rows, prow = [], []
    for kind, kit_, c, model, l_um, folder in jobs:
        if kind == "mos":
            s0, s3 = done[folder]
            name = f"{short(model)}_{lname(l_um)}_{c['name']}.csv"
            (out / name).write_text(lookup_text(kit, c, model, l_um, s0, s3, lengths[l_um]))
            ex = extract(s0, s3, l_um)
            rows.append({"device": short(model), "l_um": l_um, "corner": c["name"], **ex})
        else:
            prow.append({"corner": c["name"], **done[folder]})
    (out / "devices.csv").write_text(summary_text(kit, limits, rows, lengths))
    (out / "passives.csv").write_text(passives_text(kit, limits, prow))
    return limits


# ---------------------------------------------------------------- reading and comparing


def read_table(path):
    """Header lines and rows (dicts of strings) of a table; missing or garbled names the file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise TableError(f"{path}: cannot read the table ({err.strerror})") from None
    head = [line[2:] for line in text.splitlines() if line.startswith("# ")]
    body = [line for line in text.splitlines() if line and not line.startswith("#")]
    if not body:
        raise TableError(f"{path}: no column line")
    reader = csv.reader(body)
    columns = next(reader)
    rows = []
    for n, row in enumerate(reader, start=2):
        if len(row) != len(columns):
            raise TableError(f"{path}: garbled row {n}: {len(row)} fields for {len(columns)} columns")
        rows.append(dict(zip(columns, row)))
    return head, columns, rows


def number(path, row, col):
    try:
        x = float(row[col])
    except ValueError:
        raise TableError(f"{path}: garbled number {row[col]!r} in column {col}") from None
    if not math.isfinite(x):
        raise TableError(f"{path}: {row[col]} in column {col}")
    return x


def close(a, b, rel):
    """a and b agree within rel, relative to the larger magnitude (both zero agree)."""
    return abs(a - b) <= rel * max(abs(a), abs(b))


def compare_tables(committed, fresh, rel=1e-4):
    """Misses between a committed table and a fresh one: headers exactly, numbers within rel."""
    h1, c1, r1 = read_table(committed)
    h2, c2, r2 = read_table(fresh)
    misses = []
    if h1 != h2:
        diff = next((f"{a!r} against {b!r}" for a, b in zip(h1, h2) if a != b), f"{len(h1)} against {len(h2)} lines")
        misses.append(f"{committed}: header differs from the fresh table: {diff}")
    if c1 != c2:
        misses.append(f"{committed}: columns {c1} against {c2}")
        return misses
    if len(r1) != len(r2):
        misses.append(f"{committed}: {len(r1)} rows against {len(r2)}")
        return misses
    for a, b in zip(r1, r2):
        label = ", ".join(a[k] for k in c1 if k in ("device", "l_um", "corner", "vgs_v"))
        for col in c1:
            if col in ("device", "corner"):
                if a[col] != b[col]:
                    misses.append(f"{committed}: {col} {a[col]} against {b[col]}")
                continue
            x, y = number(committed, a, col), number(fresh, b, col)
            if not close(x, y, rel):
                misses.append(f"{committed}: {col} of {label}: committed {x:.6g} against fresh {y:.6g}")
    return misses


def check_corner_header(path, corner_name):
    """The table's corner line names the corner its file name says."""
    head, _, _ = read_table(path)
    lines = [h for h in head if h.startswith("corner: ")]
    if len(lines) != 1 or not lines[0].startswith(f"corner: {corner_name} "):
        raise TableError(f"{path}: header names {lines[0] if lines else 'no corner'}, not corner {corner_name}")
    return lines[0]


def summary(path="tables/devices.csv"):
    """Extracted figures by (device, l_um, corner)."""
    _, _, rows = read_table(path)
    return {(r["device"], float(r["l_um"]), r["corner"]): {k: number(path, r, k) for k in SUMMARY_COLUMNS[3:]}
            for r in rows}


def lookup(path):
    _, cols, rows = read_table(path)
    return {k: np.array([number(path, r, k) for r in rows]) for k in cols}


# ---------------------------------------------------------------- second simulation
# make check-tables runs decks other than the sweep's at a few points and compares them with
# the committed tables (architecture 5.1, cross-check). Points: each device at tt, L = 1 um and
# at ss_hot, L = 2 um (another corner, another length); the passives at tt and ss_hot.
CHECK_POINTS = (("tt", 1.0), ("ss_hot", 2.0))
CHECK_PASSIVE_CORNERS = ("tt", "ss_hot")
# The second device: twice the table's W on twice its fingers, so its fingers are the table's
# (W/nf = 5 um) and ID and each capacitance are twice the table's. At other finger widths the
# model's narrow-width terms move ID/(W/L), which is the model, not the table: seen at the
# table rows nearest gm/ID = 10 /V, pfet_01v8_lvt L = 1.5 um on 3 um fingers +11.8 % at tt
# and +4.2 % at ss_hot, nfet_01v8 L = 2 um on 4 um fingers -3.5 % and -3.7 %.
CHECK_W_UM = 20.0
CHECK_NF = 4
CHECK_HZ = 1e6
CHECK_RES_L_UM = 15.0         # a length outside the fit (10 and 20 um)
CHECK_MIM_UM = 15.0           # a square outside the fit (5, 10 and 20 um)
CHECK_RAMP_V_PER_S = 1e6      # the MIM's transient: 1 V in 1 us
# Tolerances, each with its reason; each is far inside a factor of 2 (50 %).
TOL_OP = 0.02       # ID, gm, gds, ID/(W/L) and ID at VSB = 0.3 V: the same model at the same
                    # bias through another deck and instance; seen within 0.3 % (ID/(W/L) at
                    # ss_hot, where the kit's corner shift of Vt has a term in the total W)
TOL_FIT = 0.05      # lambda (a point against the Veff = 0.2 V interpolation) and Vt (two
                    # points against the line fit): extractions, seen within 2.4 %
TOL_CAP = 0.03      # readout sums against .ac gate and drain currents: seen within 0.4 % at
                    # gm/ID = 10 /V; they drift apart in strong inversion (pfet_01v8_lvt's cgd
                    # 2.6 % at VGS = 0.9 V, tt, L = 1 um); an nfet's missing gate overlap (8 %
                    # of cgg_tot) or a missing junction (half of cdd) is outside it
TOL_PASSIVE = 0.02  # a 15 um resistor against the 10 and 20 um line, a 15 um MIM's transient
                    # current against the 1 MHz fit: linear models, seen within 0.1 %


def check_body(model, l_um, vgs_a, vgs_b):
    """The second simulation of one device, a deck other than the sweep's. x1 (the table's W
    and nf, bulk on its own source): .op at vgs_a for ID, gm and gds, at vgs_a with VSB = 0.3 V
    for ID, and at vgs_b for ID (the two-point Vt). x2 (W = 20 um, nf = 4): .op at vgs_a for ID
    and the overlap readouts, then .ac at 1 MHz with the gate driven (gate current: cgg with
    overlaps) and with the drain driven (gate current: cgd; drain current: cdd)."""
    sign = -1 if is_p(model) else 1
    d1, d2 = f"@m.x1.m{model}", f"@m.x2.m{model}"
    w = 2 * math.pi * CHECK_HZ

    def echo(*names):
        return "".join(f'echo "{n} = $&{n}"\n' for n in names)

    return (f"""vd d 0 {sign * VDS}
vg g 0 {sign * vgs_a:.6f}
vb b 0 0
x1 d g 0 b {model} w={W_UM:g} l={l_um:g} nf={NF} {GEOMETRY}
vd2 d2 0 dc {sign * VDS} ac 0
vg2 g2 0 dc {sign * vgs_a:.6f} ac 0
x2 d2 g2 0 0 {model} w={CHECK_W_UM:g} l={l_um:g} nf={CHECK_NF} {GEOMETRY}
.control
op
let id_a = abs({d1}[id])
let gm_s = {d1}[gm]
let gds_s = {d1}[gds]
let id2_a = abs({d2}[id])
let ov2_f = {d2}[cgdo] + {d2}[cgso]
""" + echo("id_a", "gm_s", "gds_s", "id2_a", "ov2_f") + f"""alter vb dc={-sign * VSB}
op
let id_vsb03_a = abs({d1}[id])
""" + echo("id_vsb03_a") + f"""alter vb dc=0
alter vg dc={sign * vgs_b:.6f}
op
let id_b_a = abs({d1}[id])
""" + echo("id_b_a") + f"""alter vg2 ac=1
ac lin 1 {CHECK_HZ:g} {CHECK_HZ:g}
let cgg2_f = -imag(i(vg2))/{w!r}
let cdg2_f = imag(i(vd2))/{w!r}
""" + echo("cgg2_f", "cdg2_f") + f"""alter vg2 ac=0
alter vd2 ac=1
ac lin 1 {CHECK_HZ:g} {CHECK_HZ:g}
let cgd2_f = imag(i(vg2))/{w!r}
let cdd2_f = -imag(i(vd2))/{w!r}
""" + echo("cgd2_f", "cdd2_f") + """.endc
.end
""")


CHECK_NAMES = ("id_a", "gm_s", "gds_s", "id2_a", "ov2_f", "id_vsb03_a", "id_b_a", "cgg2_f", "cgd2_f", "cdd2_f",
               "cdg2_f")


def device_figures(got, t, i, summ, l_um, va, vb):
    """(column, fresh, table, tolerance) of one device: got holds the check deck's results,
    t the lookup table, i its row at vgs_a = va, summ the device's summary row."""
    k = CHECK_W_UM / W_UM
    return [
        ("id_a", got["id_a"], t["id_a"][i], TOL_OP),
        ("gm_s", got["gm_s"], t["gm_s"][i], TOL_OP),
        ("gds_s", got["gds_s"], t["gds_s"][i], TOL_OP),
        ("lambda_per_v", got["gds_s"] / got["id_a"], summ["lambda_per_v"], TOL_FIT),
        ("vt_v", vt_two_points(va, got["id_a"], vb, got["id_b_a"]), summ["vt_v"], TOL_FIT),
        ("id_wl_a", got["id2_a"] / (CHECK_W_UM / l_um), t["id_wl_a"][i], TOL_OP),
        ("id_vsb03_a", got["id_vsb03_a"], t["id_vsb03_a"][i], TOL_OP),
        ("cgg_f", (got["cgg2_f"] - got["ov2_f"]) / k, t["cgg_f"][i], TOL_CAP),
        ("cgg_tot_f", got["cgg2_f"] / k, t["cgg_tot_f"][i], TOL_CAP),
        ("cgd_f", got["cgd2_f"] / k, t["cgd_f"][i], TOL_CAP),
        ("cdd_f", got["cdd2_f"] / k, t["cdd_f"][i], TOL_CAP),
        ("cdg_f", got["cdg2_f"] / k, t["cdg_f"][i], TOL_CAP),
    ]


def passive_check_body():
    """A resistor of a length outside the fit (DC, 1 V) and a MIM square of a side outside it
    (transient: the current of a 1 V/us ramp, C = I/(dV/dt))."""
    ramp_s = 1.0 / CHECK_RAMP_V_PER_S
    return f"""vr r 0 1
xr r 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={CHECK_RES_L_UM:g}
vc c 0 pwl(0 0 {ramp_s:g} 1)
xc c 0 sky130_fd_pr__cap_mim_m3_1 w={CHECK_MIM_UM:g} l={CHECK_MIM_UM:g}
.control
op
let r_ohm = -1/i(vr)
echo "r_ohm = $&r_ohm"
tran {ramp_s / 500:g} {ramp_s:g}
meas tran ic_a avg i(vc) from={0.2 * ramp_s:g} to={0.8 * ramp_s:g}
let c_ff = -ic_a/{CHECK_RAMP_V_PER_S:g}*1e15
echo "c_ff = $&c_ff"
.endc
.end
"""


def passive_figures(got, p):
    """(what, fresh, table, tolerance) of the passives: got holds the check deck's results, p
    the corner's row of passives.csv."""
    r = p["rsh_ohm_sq"] * CHECK_RES_L_UM / RES_W_UM + p["r_ends_ohm"]
    s = CHECK_MIM_UM
    c = p["cmim_area_ff_um2"] * s * s + p["cmim_perim_ff_um"] * 4 * s + p["cmim_0_ff"]
    return [(f"rsh_ohm_sq and r_ends_ohm (res_xhigh_po_0p35, L = {CHECK_RES_L_UM:g} um)", got["r_ohm"], r, TOL_PASSIVE),
            (f"cmim_area_ff_um2, cmim_perim_ff_um and cmim_0_ff (cap_mim_m3_1, {s:g} x {s:g} um)", got["c_ff"], c,
             TOL_PASSIVE)]


def vt_two_points(vgs_a, id_a, vgs_b, id_b):
    """Vt where the line through (VGS, sqrt(ID)) at two points meets sqrt(ID) = 0 (square law)."""
    ra, rb = math.sqrt(id_a), math.sqrt(id_b)
    return (vgs_b * ra - vgs_a * rb) / (ra - rb)


def _check_one(job):
    folder, title, head, body, names = job
    return folder, run(folder, title, head, body, names=names)["results"]


def cross_check(tables, runs, limits_files=None, points=CHECK_POINTS, passive_corners=CHECK_PASSIVE_CORNERS):
    """The second simulation against the tables in TABLES (run folders under RUNS): for each
    device at each point, the table rows nearest gm/ID = 10 and 5 /V (the ends of the Vt fit)
    give vgs_a and vgs_b, and check_body's figures are held against the table row at vgs_a and
    the summary (device_figures); for each passive corner, passive_check_body's figures
    against passives.csv (passive_figures). Returns (lines, misses)."""
    limits = all_corners(limits_paths() if limits_files is None else limits_files)
    kit, tables, runs = limits["kit"], Path(tables), Path(runs)
    summ = summary(tables / "devices.csv")
    _, _, prows = read_table(tables / "passives.csv")
    jobs, todo = [], []
    for corner_name, l_um in points:
        head = header(kit, corner_of(limits, corner_name))
        for model in DEVICES:
            path = tables / f"{short(model)}_{lname(l_um)}_{corner_name}.csv"
            check_corner_header(path, corner_name)
            t = lookup(path)
            missing = [c for c in LOOKUP_COLUMNS if c not in t]
            if missing:
                raise TableError(f"{path}: no column {', '.join(missing)}")
            ia = int(np.argmin(np.abs(t["gm_id_per_v"] - GMID_FIT[1])))
            ib = int(np.argmin(np.abs(t["gm_id_per_v"] - GMID_FIT[0])))
            va, vb = float(t["vgs_v"][ia]), float(t["vgs_v"][ib])
            key = (short(model), l_um, corner_name)
            if key not in summ:
                raise TableError(f"{tables / 'devices.csv'}: no row for {short(model)}, L = {l_um:g} um, {corner_name}")
            folder = str(runs / f"check_{short(model)}_{lname(l_um)}_{corner_name}")
            jobs.append((folder, f"char check: {model} L = {l_um:g} um at {corner_name}, VGS = {va:.3f} and {vb:.3f} V",
                         head, check_body(model, l_um, va, vb), CHECK_NAMES))
            todo.append((folder, f"{short(model)} L={l_um:g} {corner_name}",
                         lambda got, t=t, ia=ia, s=summ[key], l_um=l_um, va=va, vb=vb:
                         device_figures(got, t, ia, s, l_um, va, vb)))
    ppath = tables / "passives.csv"
    for corner_name in passive_corners:
        row = [r for r in prows if r["corner"] == corner_name]
        if len(row) != 1:
            raise TableError(f"{ppath}: no row for corner {corner_name}")
        p = {k: number(ppath, row[0], k) for k in PASSIVE_COLUMNS[1:]}
        folder = str(runs / f"check_passives_{corner_name}")
        jobs.append((folder, f"char check: res_xhigh_po_0p35 and cap_mim_m3_1 at {corner_name}",
                     header(kit, corner_of(limits, corner_name)), passive_check_body(), ("r_ohm", "c_ff")))
        todo.append((folder, f"passives {corner_name}", lambda got, p=p: passive_figures(got, p)))
    with ProcessPoolExecutor(workers()) as pool:
        done = dict(pool.map(_check_one, jobs))
    lines, misses = [], []
    for folder, label, figures in todo:
        for what, fresh, table, tol in figures(done[folder]):
            ok, text = agree(fresh, table, tol, f"{label} {what}")
            lines.append(text)
            if not ok:
                misses.append(text)
    return lines, misses


def agree(fresh, table, tol, what):
    """fresh within tol (a fraction) of the table's value, relative to the table's magnitude.
    A figure that is not a finite number, or a table value of zero, is a miss (the check
    cannot judge it), never a pass."""
    if not all(isinstance(x, (int, float, np.floating)) and math.isfinite(x) for x in (fresh, table)) or table == 0:
        return False, f"{what}: fresh {fresh!r} against table {table!r}: no finite figure to compare"
    err = abs(fresh - table) / abs(table)
    return err <= tol, f"{what}: fresh {fresh:.5g} against table {table:.5g}, {100 * err:.2f}% (limit {100 * tol:g}%)"


# ---------------------------------------------------------------- report


def report(tables, md, png):
    """doc/reports/devices.md (per-corner figures) and the gm/ID plot, from the tables."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    tables = Path(tables)
    summ = summary(tables / "devices.csv")
    _, _, prows = read_table(tables / "passives.csv")
    corners = list(dict.fromkeys(r["corner"] for r in prows))
    lengths = sorted({k[1] for k in summ})
    head, _, _ = read_table(tables / "devices.csv")
    origin = [h for h in head if h.startswith("lengths: ")]
    if len(origin) != 1:
        raise TableError(f"{tables / 'devices.csv'}: no 'lengths:' header line")
    out = ["<!-- generated by bowgm char (python -m bowgm char) from tables/*.csv; do not edit -->",
           "# Device tables", "",
           "Made by `make char` (`python -m bowgm char`): one ngspice run per device, L and corner, each",
           "corner composed from the locked specification as signoff composes it. `make check-tables`",
           "regenerates the tables in every CI run and compares them with the committed ones, then runs",
           "the second simulation below.",
           f"Devices at W = {W_UM:g} um, nf = {NF}; extraction rules in each table's header; {origin[0]}.", ""]
    out += ["| device | L (um) | corner | Vt (V) | muCox (uA/V2) | lambda (1/V) | gamma (V^0.5) |",
            "|---|---|---|---|---|---|---|"]
    for (dev, l_um, c), v in sorted(summ.items(), key=lambda kv: (kv[0][0], kv[0][1], corners.index(kv[0][2]))):
        out.append(f"| {dev} | {l_um:g} | {c} | {v['vt_v']:.3f} | {v['mucox_ua_v2']:.1f} | "
                   f"{v['lambda_per_v']:.4f} | {v['gamma_sqrt_v']:.3f} |")
    out += ["", f"Capacitances per um of W at tt, VDS = {VDS} V, at the table row nearest gm/ID = "
            f"{GMID_FIT[1]:g} /V (the two-stage amplifier's C1 and C2, Operational Amplifier, section III).",
            "cgg is the intrinsic readout, cgg_tot adds both overlaps, cgd is gate to drain with its overlap,",
            "cdd the drain to ac ground with its overlap and junction (definitions in each table's header).", "",
            "| device | L (um) | cgg (fF/um) | cgg_tot (fF/um) | cgd (fF/um) | cdd (fF/um) |", "|---|---|---|---|---|---|"]
    for model in DEVICES:
        for l_um in lengths:
            t = lookup(tables / f"{short(model)}_{lname(l_um)}_tt.csv")
            i = int(np.argmin(np.abs(t["gm_id_per_v"] - GMID_FIT[1])))
            out.append(f"| {short(model)} | {l_um:g} | " + " | ".join(
                f"{t[k][i] / W_UM * 1e15:.3f}" for k in ("cgg_f", "cgg_tot_f", "cgd_f", "cdd_f")) + " |")
    out += ["", "| corner | xhigh_po rsh (ohm/sq, w = 0.35 um drawn) | ends (ohm) | MIM area (fF/um2) | MIM perimeter (fF/um) |",
            "|---|---|---|---|---|"]
    for r in prows:
        out.append(f"| {r['corner']} | {float(r['rsh_ohm_sq']):.0f} | {float(r['r_ends_ohm']):.0f} | "
                   f"{float(r['cmim_area_ff_um2']):.3f} | {float(r['cmim_perim_ff_um']):.3f} |")
    points = " and ".join(f"{c}, L = {l:g} um" for c, l in CHECK_POINTS)
    out += ["", "## Second simulation (make check-tables)", "",
            f"Decks other than the sweep's, for each device at {points}, at the table rows nearest",
            f"gm/ID = {GMID_FIT[1]:g} and {GMID_FIT[0]:g} /V: .op of the table's device (ID, gm, gds; ID at VSB = {VSB} V; ID at",
            f"the second row for a two-point Vt); .op of a device of W = {CHECK_W_UM:g} um, nf = {CHECK_NF} (the table's "
            f"finger width) for ID/(W/L); .ac at {CHECK_HZ / 1e6:g} MHz of that device, gate driven (gate current:",
            "cgg_tot, and cgg after the overlap readouts) and drain driven (gate current: cgd; drain",
            f"current: cdd). Passives at {', '.join(CHECK_PASSIVE_CORNERS)}: a res_xhigh_po_0p35 of L = {CHECK_RES_L_UM:g} um "
            "(DC) against rsh L/0.35 + ends, and",
            f"a {CHECK_MIM_UM:g} um cap_mim_m3_1 square (transient current of a 1 V/us ramp) against c_area A + c_perim P + c_0.",
            f"Limits: {100 * TOL_OP:g}% for ID, gm, gds, ID/(W/L) and ID at VSB = {VSB} V; {100 * TOL_FIT:g}% for lambda "
            f"and Vt; {100 * TOL_CAP:g}% for the capacitances; {100 * TOL_PASSIVE:g}% for the passives.",
            "`make check-tables` prints each figure with its distance.", ""]
    out += ["", f"![gm/ID against ID/(W/L), L = {PLOT_L_UM:g} um, tt](../img/{Path(png).name})", ""]
    Path(md).write_text("\n".join(out))
    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=100)
    for model in DEVICES:
        t = lookup(tables / f"{short(model)}_{lname(PLOT_L_UM)}_tt.csv")
        sel = t["id_wl_a"] > 1e-10
        ax.semilogx(t["id_wl_a"][sel], t["gm_id_per_v"][sel], label=short(model))
    ax.set_xlabel("ID/(W/L) (A)")
    ax.set_ylabel("gm/ID (1/V)")
    ax.set_title(f"tt, L = {PLOT_L_UM:g} um, VDS = {VDS} V")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, metadata={"Software": None})
    plt.close(fig)
