"""Device characterisation tables per corner (architecture 5.1), and their checks.

Corners come from the locked specification (signoff/ota.limits.toml), never from a list of
bowgm's own; each run composes its corner as signoff does (bowgm.spice).

Per device, L and corner, one ngspice run sweeps VGS from 0 to 1.8 V in 10 mV at VDS = 0.9 V,
at VSB = 0 and at VSB = 0.3 V (magnitudes for the pfets: source at 0, drain, gate and bulk
mirrored), reading ID, gm, gds and cgg of the device. Extraction, defined here once and written
in every table's header:
- Vt and muCox from a line fit of sqrt(2 ID L/W) against VGS over the points where gm/ID
  lies in [5, 10] /V (square law, One- and Two-Transistor Amplifiers: common source);
- lambda = gds/ID at VDS = 0.9 V and Veff = 2 ID/gm = 0.2 V (interpolated in VGS);
- gamma = (Vt(VSB = 0.3 V) - Vt(0)) / (sqrt(2 phiF + 0.3) - sqrt(2 phiF)), 2 phiF = 0.8 V;
- the lookup table: VGS, ID, gm, gds, gm/ID, ID/(W/L) and cgg at each VGS (ID and gm also
  at VSB = 0.3 V).
Per corner, one run more gives the passives: res_xhigh_po_0p35 at L = 10 and 20 um (DC),
whose slope times the drawn width 0.35 um is the sheet resistance per drawn square and whose
intercept is the two ends; cap_mim_m3_1 squares of 5, 10 and 20 um (AC at 1 MHz), fitted as
C = c_area A + c_perim P + c_0.
"""
import csv
import io
import math
import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from bowgm.spice import SpiceError, combined, corner_of, header, load_limits, load_study, run

LIMITS = "signoff/ota.limits.toml"
SPECS = "specs/ota.toml"
DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
           "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt")
L_UM = (1.0, 1.5, 2.0)
W_UM = 10.0
NF = 2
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
SUMMARY_COLUMNS = ("device", "l_um", "corner", "vt_v", "mucox_ua_v2", "lambda_per_v", "gamma_sqrt_v",
                   "vt_vsb03_v")
PASSIVE_COLUMNS = ("corner", "rsh_ohm_sq", "r_ends_ohm", "cmim_area_ff_um2", "cmim_perim_ff_um", "cmim_0_ff")
LOOKUP_COLUMNS = ("vgs_v", "id_a", "gm_s", "gds_s", "gm_id_per_v", "id_wl_a",
                  "id_vsb03_a", "gm_vsb03_s", "cgg_f")


class TableError(Exception):
    """A table that is missing, garbled or of another corner: the message names the file."""


def short(model):
    return model.replace("sky130_fd_pr__", "")


def lname(l_um):
    return f"l{l_um:g}".replace(".", "p")


def is_p(model):
    return "pfet" in model


# ---------------------------------------------------------------- sweeps


def mos_body(model, l_um):
    """The sweep deck's body: VGS at VSB = 0, then at VSB = 0.3 V, each written to a file."""
    sign = -1 if is_p(model) else 1
    dev = f"@m.x1.m{model}"
    vecs = " ".join(f"{dev}[{p}]" for p in ("id", "gm", "gds", "cgg"))
    return f"""vd d 0 {sign * VDS}
vg g 0 0
vb b 0 0
x1 d g 0 b {model} w={W_UM:g} l={l_um:g} nf={NF}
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
    """Columns of a wrdata file: |VGS|, |ID|, gm, gds, cgg; a garbled line names the run."""
    rows = []
    lines = text.strip().splitlines()
    for line in lines[1:]:
        try:
            rows.append([abs(float(x)) for x in line.split()])
        except ValueError:
            raise SpiceError(f"{where}: unparsed sweep line {line.strip()!r}") from None
        if len(rows[-1]) != 5:
            raise SpiceError(f"{where}: sweep line with {len(rows[-1])} columns")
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


def extract(s0, s3, l_um):
    vgs, idd, gm, gds, _ = s0.T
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
    study = "; a study corner of specs/ota.toml, not in the specification" if corner.get("study") else ""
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


def fmt(x):
    return f"{x:.6e}"


def lookup_text(kit, corner, model, l_um, s0, s3):
    head = RULES + describe(kit, corner) + [f"device: {model}, L = {l_um:g} um, W = {W_UM:g} um, nf = {NF}"]
    buf = io.StringIO()
    buf.write("".join(f"# {h}\n" for h in head))
    w = csv.writer(buf, lineterminator="\n")
    w.writerow(LOOKUP_COLUMNS)
    for (vgs, idd, gm, gds, cgg), (_, id3, gm3, _, _) in zip(s0, s3):
        gmid = gm / idd if idd > 0 else 0.0
        w.writerow([f"{vgs:.3f}"] + [fmt(x) for x in (idd, gm, gds, gmid, idd / (W_UM / l_um), id3, gm3, cgg)])
    return buf.getvalue()


def corners_line(kit, limits):
    line = f"kit: {kit}; corners of signoff/ota.limits.toml: " + ", ".join(c["name"] for c in limits["corner"])
    if limits.get("study"):
        line += "; study corners of specs/ota.toml: " + ", ".join(c["name"] for c in limits["study"])
    return line


def summary_text(kit, limits, rows):
    head = RULES + [corners_line(kit, limits), f"devices at W = {W_UM:g} um, nf = {NF}"]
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


def make_tables(out, runs, limits_path=LIMITS, specs_path=SPECS):
    """Run every sweep and write the tables into OUT; run folders under RUNS. The corners are
    the specification's, then the study corners of the sizer's input (specs/ota.toml)."""
    limits = load_limits(limits_path)
    limits["study"] = load_study(specs_path) if specs_path else []
    kit = limits["kit"]
    out, runs = Path(out), Path(runs)
    jobs = []
    for c in limits["corner"] + limits["study"]:
        for model in DEVICES:
            for l_um in L_UM:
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
            (out / name).write_text(lookup_text(kit, c, model, l_um, s0, s3))
            ex = extract(s0, s3, l_um)
            rows.append({"device": short(model), "l_um": l_um, "corner": c["name"], **ex})
        else:
            prow.append({"corner": c["name"], **done[folder]})
    (out / "devices.csv").write_text(summary_text(kit, limits, rows))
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


def op_body(model, l_um, vgs_a, vgs_b):
    """Two .op points: at vgs_a (ID, gm, gds) and at vgs_b (ID), for a two-point Vt."""
    sign = -1 if is_p(model) else 1
    dev = f"@m.x1.m{model}"
    return f"""vd d 0 {sign * VDS}
vg g 0 {sign * vgs_a:.6f}
x1 d g 0 0 {model} w={W_UM:g} l={l_um:g} nf={NF}
.control
op
let id_a = abs({dev}[id])
let gm_s = {dev}[gm]
let gds_s = {dev}[gds]
echo "id_a = $&id_a"
echo "gm_s = $&gm_s"
echo "gds_s = $&gds_s"
alter vg dc={sign * vgs_b:.6f}
op
let id_b_a = abs({dev}[id])
echo "id_b_a = $&id_b_a"
.endc
.end
"""


def vt_two_points(vgs_a, id_a, vgs_b, id_b):
    """Vt where the line through (VGS, sqrt(ID)) at two points meets sqrt(ID) = 0 (square law)."""
    ra, rb = math.sqrt(id_a), math.sqrt(id_b)
    return (vgs_b * ra - vgs_a * rb) / (ra - rb)


def cross_check(tables, runs, limits_path=LIMITS, corner_name="tt", l_um=L_UM[0]):
    """A fresh .op of each device (a different deck from the sweep) at the table points
    nearest gm/ID = 10 and 5 /V, the ends of the Vt fit: at the first, ID, gm and gds within
    2% of the table row and lambda = gds/ID within 5% of the summary; the two points' Vt
    (square law through both) within 5% of the summary's fitted Vt. Returns (lines, misses)."""
    limits = load_limits(limits_path)
    kit, corner = limits["kit"], corner_of(limits, corner_name)
    summ = summary(Path(tables) / "devices.csv")
    lines, misses = [], []
    for model in DEVICES:
        path = Path(tables) / f"{short(model)}_{lname(l_um)}_{corner_name}.csv"
        check_corner_header(path, corner_name)
        t = lookup(path)
        ia = int(np.argmin(np.abs(t["gm_id_per_v"] - GMID_FIT[1])))
        ib = int(np.argmin(np.abs(t["gm_id_per_v"] - GMID_FIT[0])))
        va, vb = float(t["vgs_v"][ia]), float(t["vgs_v"][ib])
        got = run(Path(runs) / f"op_{short(model)}", f"char check: .op of {model} at VGS = {va:.3f} and {vb:.3f} V",
                  header(kit, corner), op_body(model, l_um, va, vb),
                  names=("id_a", "gm_s", "gds_s", "id_b_a"))["results"]
        s = summ[(short(model), l_um, corner_name)]
        pairs = [("id", got["id_a"], t["id_a"][ia], 0.02), ("gm", got["gm_s"], t["gm_s"][ia], 0.02),
                 ("gds", got["gds_s"], t["gds_s"][ia], 0.02),
                 ("lambda", got["gds_s"] / got["id_a"], s["lambda_per_v"], 0.05),
                 ("vt", vt_two_points(va, got["id_a"], vb, got["id_b_a"]), s["vt_v"], 0.05)]
        for what, fresh, table, tol in pairs:
            ok, text = agree(fresh, table, tol, f"{short(model)} {what}")
            lines.append(text)
            if not ok:
                misses.append(text)
    return lines, misses


def agree(fresh, table, tol, what):
    """fresh within tol (a fraction) of the table's value."""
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
    out = ["<!-- generated by bowgm char (python -m bowgm char) from tables/*.csv; do not edit -->",
           "# Device tables", "",
           "Made by `make char` (`python -m bowgm char`): one ngspice run per device, L and corner, each",
           "corner composed from the locked specification as signoff composes it. `make check-tables`",
           "regenerates the tables in every CI run and compares them with the committed ones.",
           f"Devices at W = {W_UM:g} um, nf = {NF}; extraction rules in each table's header.", ""]
    out += ["| device | L (um) | corner | Vt (V) | muCox (uA/V2) | lambda (1/V) | gamma (V^0.5) |",
            "|---|---|---|---|---|---|---|"]
    for (dev, l_um, c), v in sorted(summ.items(), key=lambda kv: (kv[0][0], kv[0][1], corners.index(kv[0][2]))):
        out.append(f"| {dev} | {l_um:g} | {c} | {v['vt_v']:.3f} | {v['mucox_ua_v2']:.1f} | "
                   f"{v['lambda_per_v']:.4f} | {v['gamma_sqrt_v']:.3f} |")
    out += ["", "| corner | xhigh_po rsh (ohm/sq, w = 0.35 um drawn) | ends (ohm) | MIM area (fF/um2) | MIM perimeter (fF/um) |",
            "|---|---|---|---|---|"]
    for r in prows:
        out.append(f"| {r['corner']} | {float(r['rsh_ohm_sq']):.0f} | {float(r['r_ends_ohm']):.0f} | "
                   f"{float(r['cmim_area_ff_um2']):.3f} | {float(r['cmim_perim_ff_um']):.3f} |")
    out += ["", f"![gm/ID against ID/(W/L), L = {L_UM[0]:g} um, tt](../img/{Path(png).name})", ""]
    Path(md).write_text("\n".join(out))
    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=100)
    for model in DEVICES:
        t = lookup(tables / f"{short(model)}_{lname(L_UM[0])}_tt.csv")
        sel = t["id_wl_a"] > 1e-10
        ax.semilogx(t["id_wl_a"][sel], t["gm_id_per_v"][sel], label=short(model))
    ax.set_xlabel("ID/(W/L) (A)")
    ax.set_ylabel("gm/ID (1/V)")
    ax.set_title(f"tt, L = {L_UM[0]:g} um, VDS = {VDS} V")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, metadata={"Software": None})
    plt.close(fig)
