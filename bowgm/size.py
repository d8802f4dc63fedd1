"""The sizer (bowgm size NAME): a specification and design choices in, a sizing out
(architecture 5.3 and 12.5).

    python -m bowgm size NAME [--limits FILE] [--spec FILE] [--out FILE]

NAME is a block of bowgm.blocks. The limits file is any file of the locked form ([[corner]]
with params, [[spec]] rows; default signoff/NAME.limits.toml, the locked specification);
the spec file holds the design margins over those limits, the fixed choices and the lists
the search runs over (default designs/NAME/spec.toml); the sizing goes to --out (default
build/NAME/NAME.sizing.json), written to a temporary file and renamed, so that a refusal
writes nothing.

Every row of the limits file whose figure the block's equations predict is judged at every
corner with its margin; a refusal lists every failing row with its predicted value, the
specification's limit, the margin and the choice that moves it. Errors (a missing, garbled
or unit-less file, an unknown key, a negative value, a kit that is not on this machine, a
size the kit's generators cannot draw) exit 1 with a message naming the key, row or device.
"""
import argparse
import json
import math
import os
import re
import sys
import tempfile
from pathlib import Path

from bowgm import blocks, char
from bowgm import equations as eq
from bowgm.kit import DrawError, check_drawable
from bowgm.spice import KITS, PROCESSES, SpiceError, load_study, read_toml
from bowgm.tables import TableLookupError

SCALE = {"%": 0.01, "deg": 1.0, "dB": 1.0, "mV": 1e-3, "um": 1.0, "/V": 1.0, "x": 1.0, "fF": 1e-15}
ZERO_OK = ("%", "deg", "dB", "mV", "fF")
# The unit a figure's name ends with (architecture 5.5: "units in figure names").
UNITS_OF = {"db": "dB", "mhz": "MHz", "deg": "deg", "vus": "V/us", "ua": "uA", "na": "nA", "mv": "mV", "us": "us",
            "ns": "ns", "v": "V"}
FLAVOURS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")


class SizeError(Exception):
    """A specification that can't be read, or a target that can't be met: the message names
    the key, the failing rows or the device."""


# ---------------------------------------------------------------- the spec file


def _number(path, key, raw, unit, whole=False):
    if not isinstance(raw, str):
        raise SizeError(f"{path}: '{key}' = {raw!r} has no unit (write it as \"N {unit}\")")
    m = re.fullmatch(r"\s*([-+0-9.eE]+)\s*(\S+)\s*", raw)
    if not m:
        raise SizeError(f"{path}: '{key}' = {raw!r} has no unit (write it as \"N {unit}\")")
    try:
        number = float(m.group(1))
    except ValueError:
        raise SizeError(f"{path}: '{key}' = {raw!r} is not a number") from None
    if m.group(2) != unit:
        raise SizeError(f"{path}: '{key}' = {raw!r} is not in {unit}")
    if not number > 0 and not (number == 0 and unit in ZERO_OK):
        raise SizeError(f"{path}: '{key}' = {raw!r} is negative or zero")
    if whole and number != int(number):
        raise SizeError(f"{path}: '{key}' = {raw!r} must be a whole number")
    return number * SCALE[unit]


def read_spec(path, block):
    """The spec file of a block, checked against the block's SCHEMA."""
    schema = block.SCHEMA
    data = read_toml(path, SizeError)
    known = set(schema) | {"switches", "study"}
    for section in data:
        if section not in known:
            raise SizeError(f"{path}: unknown key '{section}'")
    spec = {"search": {}}
    for section, units in schema.items():
        got = data.get(section)
        if not isinstance(got, dict):
            raise SizeError(f"{path}: missing section [{section}]")
        for key in got:
            if key not in units:
                raise SizeError(f"{path}: unknown key '{section}.{key}'")
        for key, unit in units.items():
            if key not in got:
                raise SizeError(f"{path}: missing key '{section}.{key}'")
            raw, name = got[key], f"{section}.{key}"
            whole = key in block.WHOLE
            if section == "search":
                if not isinstance(raw, list) or not raw:
                    raise SizeError(f"{path}: '{name}' must be a list of values in {unit}")
                values = [_number(path, f"{name}[{i}]", r, unit, whole) for i, r in enumerate(raw)]
                if len(set(values)) != len(values) or values != sorted(values):
                    raise SizeError(f"{path}: '{name}' must list distinct values in rising order")
                spec["search"][key] = [int(v) if whole else v for v in values]
            elif unit == "flavour":
                if raw not in FLAVOURS:
                    raise SizeError(f"{path}: '{name}' must be one of {', '.join(FLAVOURS)}, not {raw!r}")
                spec[key] = raw
            elif unit == "path":
                if not isinstance(raw, str) or not raw.strip():
                    raise SizeError(f"{path}: '{name}' must be a file's path, not {raw!r}")
                spec[key] = raw
            elif unit == "param":
                parts = str(raw).split()
                if not isinstance(raw, str) or len(parts) != 2:
                    raise SizeError(f"{path}: '{name}' must read \"LIMITS-FILE PARAM\", not {raw!r}")
                spec[key] = (parts[0], parts[1])
            else:
                spec[key] = _number(path, name, raw, unit, whole)
                if whole:
                    spec[key] = int(spec[key])
            if section == "margins":
                spec.setdefault("margin_text", {})[key] = raw
    spec["switches"] = read_switches(path, data.get("switches"), getattr(block, "SWITCHES", ()))
    try:
        spec["study"] = load_study(path)
    except SpiceError as err:
        raise SizeError(str(err)) from None
    return spec


def read_switches(path, sw, names):
    if not names:
        return {}
    if not isinstance(sw, dict):
        raise SizeError(f"{path}: missing section [switches]")
    for key in sw:
        if key not in names:
            raise SizeError(f"{path}: unknown key 'switches.{key}'")
    out = {}
    for key in names:
        if key not in sw:
            raise SizeError(f"{path}: missing key 'switches.{key}'")
        m = re.fullmatch(r"\s*(\w+)\s+([-+0-9.eE]+)\s*um\s*/\s*([-+0-9.eE]+)\s*um\s*", str(sw[key]))
        if not m or m.group(1) not in FLAVOURS:
            raise SizeError(f"{path}: 'switches.{key}' must read 'FLAVOUR W um / L um', not {sw[key]!r}")
        w, l_um = float(m.group(2)), float(m.group(3))
        if not (w > 0 and l_um > 0):
            raise SizeError(f"{path}: 'switches.{key}' has a size that is not positive")
        out[key] = (m.group(1), w, l_um)
    return out


# ---------------------------------------------------------------- the limits file


def read_limits(path):
    """A limits file of the locked form: kit, [[corner]] (name, process, vdd, temp, params)
    and [[spec]] rows (name, figure, min and/or max). Anything else the sizer needs from it
    is named when missing."""
    data = read_toml(path, SizeError)
    kit = data.get("kit")
    if kit not in KITS:
        raise SizeError(f"{path}: kit {kit!r} is not on this machine (bowgm sizes for: {', '.join(KITS)})")
    corners = data.get("corner")
    if not isinstance(corners, list) or not corners:
        raise SizeError(f"{path}: no [[corner]]")
    for i, c in enumerate(corners):
        for key in ("name", "process", "vdd", "temp", "params"):
            if key not in c:
                raise SizeError(f"{path}: corner[{i}] has no {key}")
        if c["process"] not in PROCESSES:
            raise SizeError(f"{path}: corner {c['name']}: unknown process {c['process']!r}")
        for key in ("vdd", "temp"):
            if isinstance(c[key], bool) or not isinstance(c[key], (int, float)):
                raise SizeError(f"{path}: corner {c['name']}: {key} = {c[key]!r} is not a number")
        if not c["vdd"] > 0:
            raise SizeError(f"{path}: corner {c['name']}: vdd = {c['vdd']!r} is not positive")
        for key, v in c["params"].items():
            if isinstance(v, bool) or not isinstance(v, (int, float)):
                raise SizeError(f"{path}: corner {c['name']}: params.{key} = {v!r} is not a number")
    if not any(c["name"] == "tt" for c in corners):
        raise SizeError(f"{path}: no corner tt")
    rows = data.get("spec", [])
    for r in rows:
        if "name" not in r or "figure" not in r or not ("min" in r or "max" in r):
            raise SizeError(f"{path}: a [[spec]] row needs name, figure and min or max: {r}")
        for key in ("min", "max"):
            if key in r and (isinstance(r[key], bool) or not isinstance(r[key], (int, float))):
                raise SizeError(f"{path}: row {r['name']}: {key} = {r[key]!r} is not a number")
    return data


def param_of(spec_path, ref):
    """The value of a corner parameter in another limits file: ('FILE', 'PARAM') -> {corner
    name: value}."""
    path, name = ref
    data = read_limits(path)
    out = {}
    for c in data["corner"]:
        if name not in c["params"]:
            raise SizeError(f"{spec_path}: {path} corner {c['name']} has no params.{name}")
        out[c["name"]] = c["params"][name]
    return out


# ---------------------------------------------------------------- judging


def needs_of(spec, rows, block):
    """What each predicted row needs with its margin: {figure: {row, keys, kind, limit,
    margin, need, hint}}. A min row with a % margin needs limit (1 + m), a max row limit
    (1 - m); dB and deg margins add or subtract."""
    out = {}
    for r in rows:
        fig = r["figure"]
        if fig not in block.ROWS:
            continue
        want = UNITS_OF.get(fig.rsplit("_", 1)[-1])
        if "unit" not in r:
            raise SizeError(f"row {r['name']}: no unit (its figure {fig} is in {want})")
        if want and r["unit"] != want:
            raise SizeError(f"row {r['name']}: unit {r['unit']!r} is not {want}, the unit of {fig}")
        keys, mkey, hint = block.ROWS[fig]
        for kind in [k for k in ("min", "max") if k in r]:
            limit = r[kind]
            m = spec[mkey]
            unit = block.SCHEMA["margins"][mkey]
            sign = 1 if kind == "min" else -1
            need = limit * (1 + sign * m) if unit == "%" else limit + sign * m
            # a row over mismatch samples is judged at the typical corner, where signoff samples it;
            # a row with both bounds gives two needs, the second keyed FIGURE:max
            key = fig if kind == "min" or "min" not in r else f"{fig}:max"
            out[key] = {"row": r["name"], "keys": keys, "kind": kind, "limit": limit, "margin": spec["margin_text"][mkey],
                        "need": need, "hint": hint, "unit": r.get("unit", ""), "stretch": bool(r.get("stretch")),
                        "corners": ["tt"] if r.get("samples") else None}
    return out


def cm_low_max(spec, corners, lowest):
    """Per corner, the highest lower CMIR bound allowed: the least of vlo and the lowest input
    common mode in use, minus the CMIR margin."""
    return {c["name"]: min(c["params"]["vlo"], lowest.get(c["name"], c["params"]["vlo"])) - spec["cmir"]
            for c in corners}


def judge(needs, corners, pred, low_max, cmir_margin, margin_text="", hints=None):
    """Every failing row, each at its worst corner: a list of dicts with row, key, corner,
    predicted, limit, margin, need and hint (empty when every row holds). Predictions for
    other corners than the specification's, or a judged figure that is missing or not a
    finite number, are refused."""
    names = [c["name"] for c in corners]
    if sorted(pred) != sorted(names):
        raise SizeError(f"predictions for corners {sorted(pred)}, specification's corners {sorted(names)}")
    keys = [k for n in needs.values() for k in n["keys"]] + (["cmir_low_v", "cmir_high_v"] if low_max else [])
    for name in names:
        for key in keys:
            v = pred[name].get(key)
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
                raise SizeError(f"{key} at {name}: no predicted figure ({v!r})")
    fails = []
    for fig, n in needs.items():
        at = [c for c in corners if n.get("corners") is None or c["name"] in n["corners"]]
        for key in n["keys"]:
            worst = None
            for c in at:
                v = pred[c["name"]][key]
                gap = (n["need"] - v) if n["kind"] == "min" else (v - n["need"])
                if gap > 0 and (worst is None or gap > worst[0]):
                    worst = (gap, c["name"], v)
            if worst:
                bad = [c["name"] for c in at if ((n["need"] - pred[c["name"]][key]) if n["kind"] == "min"
                                                  else (pred[c["name"]][key] - n["need"])) > 0]
                fails.append({"row": n["row"], "key": key, "corner": worst[1], "corners": bad,
                              "predicted": worst[2], "limit": f"{n['kind']} {n['limit']:g}", "margin": n["margin"],
                              "need": n["need"], "hint": n["hint"]})
    hints = hints or {}
    for bound in (("low", "high") if low_max else ()):
        worst = None
        for c in corners:
            p = pred[c["name"]]
            if bound == "low":
                gap, need = p["cmir_low_v"] - low_max[c["name"]], low_max[c["name"]]
            else:
                need = c["params"]["vhi"] + cmir_margin
                gap = need - p["cmir_high_v"]
            if gap > 0 and (worst is None or gap > worst[0]):
                worst = (gap, c["name"], p[f"cmir_{bound}_v"], need)
        if worst:
            lim = "max" if bound == "low" else "min"
            fails.append({"row": f"cmir_{bound}", "key": f"cmir_{bound}_v", "corner": worst[1], "corners": [worst[1]],
                          "predicted": worst[2], "limit": f"{lim} {worst[3]:g} V with the margin",
                          "margin": margin_text, "need": worst[3], "hint": hints.get(f"cmir_{bound}", "")})
    return fails


def fail_text(fails):
    lines = [f"{len(fails)} row{'s' if len(fails) != 1 else ''} not met:"]
    for f in fails:
        where = f"at {f['corner']}" + (f" (also {', '.join(c for c in f['corners'] if c != f['corner'])})"
                                       if len(f["corners"]) > 1 else "")
        lines.append(f"  {f['row']}: {f['key']} = {f['predicted']:.4g} {where}; limit {f['limit']}, margin "
                     f"{f['margin']}, so needs {f['need']:.4g}; moves with: {f['hint']}")
    return "\n".join(lines)


# ---------------------------------------------------------------- the sizer


def size(name, spec_path, limits_path, tables_root="tables"):
    """The sizing of block NAME, or SizeError."""
    try:
        block = blocks.block(name)
    except blocks.BlockError as err:
        raise SizeError(str(err)) from None
    spec = read_spec(spec_path, block)
    limits = read_limits(limits_path)
    corners = limits["corner"]
    for c in corners:
        for p in block.PARAMS:
            if p not in c["params"]:
                raise SizeError(f"{limits_path}: corner {c['name']} has no params.{p}")
    needs = needs_of(spec, limits.get("spec", []), block)
    lowest = param_of(spec_path, spec["lowest_input_cm"]) if spec.get("lowest_input_cm") else {}
    # a block without a CMIR margin (the integrator, whose input is the OTA's) judges no CMIR
    low_max = cm_low_max(spec, corners, lowest) if "cmir" in spec else {}
    cm_margin = (spec.get("cmir", 0.0), spec.get("margin_text", {}).get("cmir", ""))
    for f in block.FORMULAS:
        eq.check(f)
    try:
        ctx = block.Context(spec, corners, tables_root, needs, low_max)
        body, pred, summary = block.design(spec, ctx, tables_root)
    except block.DesignError as err:
        rec, summary = err.args
        if "pred" not in rec:
            raise SizeError(f"no candidate of the search could be evaluated ({summary['candidates']} tried): "
                            f"{rec.get('error', '')}") from None
        fails = judge(needs, corners, rec["pred"], low_max, *cm_margin, block.HINTS)
        note = ""
        if not fails:
            allow = getattr(block, "ALLOW", {})
            fails = judge({f: {**n, "need": n["need"] + allow.get(f, 0) * (1 if n["kind"] == "min" else -1)}
                           for f, n in needs.items()}, corners, rec["pred"], low_max, *cm_margin, block.HINTS)
            note = (" (it meets every row with its margin, but not with the search's allowance for drawing in "
                    f"fingers: {', '.join(f'{k} {v:g}' for k, v in allow.items())})")
        raise SizeError(f"no candidate of the search ({summary['candidates']} tried) meets every row; the least "
                        f"missing one ({describe(rec['x'])}){note} has " + fail_text(fails)) from None
    except (TableLookupError, char.TableError) as err:
        raise SizeError(str(err)) from None
    fails = judge(needs, corners, pred, low_max, *cm_margin, block.HINTS)
    if fails:
        raise SizeError(f"the quantised sizing ({describe(body['design'])}) has " + fail_text(fails))
    try:
        check_drawable(body["devices"])
    except DrawError as err:
        raise SizeError(f"not drawable: {err}") from None
    try:
        study = block.study(body, spec_path, corners, tables_root) if hasattr(block, "study") else {}
    except SpiceError as err:
        raise SizeError(str(err)) from None
    return {
        "about": (f"Generated by bowgm size (python -m bowgm size {name}) from {spec_path}, {limits_path} and "
                  f"{tables_root}/; do not edit. w_um is the total width over nf fingers (the model's convention); "
                  "w_finger_um is the width Magic's generator draws per finger."),
        "cell": block.CELL,
        "ports": block.PORTS,
        "devices": body["devices"],
        "design": body["design"],
        "search": summary,
        "rows": {n["row"]: {"figure": fig, "limit": f"{n['kind']} {n['limit']:g}", "margin": n["margin"],
                            "need": round(n["need"], 6), "stretch": n["stretch"]} for fig, n in needs.items()},
        "cmir_low_max_v": {k: round(v, 4) for k, v in low_max.items()},
        "predicted": {c: {k: (round(v, 4) if isinstance(v, float) else v) for k, v in p.items()}
                      for c, p in pred.items()},
        "study": study,
    }


def describe(x):
    return ", ".join(f"{k} {v:g}" for k, v in x.items() if k in ("gm_id_pair", "gm_id_out", "gm_id_mirror",
                                                                 "i8_over_i7", "i7_over_i6", "l_pair", "l_load",
                                                                 "l_mirror"))


def evaluate(sizing, corner, tables_root, cload=None, wiring=True):
    """The predicted figures of a sizing at one corner (the block named by its cell);
    wiring=False for the schematic (no wiring capacitance)."""
    block = blocks.block(sizing.get("cell", "ota"))
    if cload is not None:
        corner = {**corner, "params": {**corner["params"], "cload": cload}}
    return block.predict(sizing, corner, tables_root, wiring=wiring)


def write_atomic(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=".size-", suffix=".json")
    try:
        with os.fdopen(fd, "w") as f:
            json.dump(data, f, indent=1)
            f.write("\n")
        os.replace(tmp, path)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise


def main(argv):
    """python -m bowgm size NAME [--limits FILE] [--spec FILE] [--out FILE]"""
    ap = argparse.ArgumentParser(prog="python -m bowgm size", description="size a block from a specification")
    ap.add_argument("name")
    ap.add_argument("--limits")
    ap.add_argument("--spec")
    ap.add_argument("--out")
    ap.add_argument("--tables", default="tables")
    try:
        a = ap.parse_args(argv[1:])
    except SystemExit as err:
        return 2 if err.code else 0
    limits = a.limits or f"signoff/{a.name}.limits.toml"
    spec = a.spec or f"designs/{a.name}/spec.toml"
    out = a.out or f"build/{a.name}/{a.name}.sizing.json"
    try:
        data = size(a.name, spec, limits, a.tables)
    except (SizeError, char.TableError, eq.CheckError, SpiceError) as err:
        print(f"size: {err}", file=sys.stderr)
        return 1
    write_atomic(out, data)
    s = data["search"]
    extra = "".join(f", {k} {v:g}" for k, v in data["design"].items() if k in ("cc_target_pf", "i7_tt_ua"))
    print(f"size: {a.name}: {s['candidates']} candidates searched; chosen: {describe(data['design'])}{extra}")
    for name, p in data["predicted"].items():
        print(f"size: {name}: " + ", ".join(f"{k} = {v:.4g}" for k, v in p.items() if isinstance(v, (int, float))))
    for name, p in data["study"].items():
        print(f"size: study {name} (not in the specification): " + ", ".join(f"{k} = {v:.4g}" for k, v in p.items()))
    print(f"size: wrote {out}")
    return 0
