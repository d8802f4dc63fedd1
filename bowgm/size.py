"""The OTA sizer (bowgm size) and the evaluation of a sizing at a corner (architecture 5.3).

Specification in (signoff/ota.limits.toml: limits, load, corners), design choices and margins
in (specs/ota.toml), device tables in (tables/); W/L, Cc, Rz, RB and currents out, with the
predicted figures at every corner from that corner's tables.

The procedure follows the lectures:
1. Cc against the load from the phase margin (Operational Amplifier, section III): with Rz
   cancelling P2, the margin comes from P2 ~ gm5/CL against GBW = gm1/Cc, so
   Cc = tan(PM) CL gm1/gm5, where gm5/gm1 = 2 (I8/I7) (gm/ID)5/(gm/ID)1.
2. gm1 from the unity-gain frequency, gm1 = 2 pi UGF Cc (section III), and I7 = 2 ID1 with
   ID1 = gm1 Veff1/2 (gm = 2 ID/Veff, Veff = 2/(gm/ID) from the table: design review DR-5).
3. I8 = (I8/I7) I7, I6 = I7/(I7/I6); W/L of each device from its table's ID/(W/L) at the
   chosen gm/ID; (W/L)4 from the zero-offset ratio (W/L)5/(W/L)4 = 2 (W/L)8/(W/L)7
   (section II); fingers quantised, mirror ratios kept exact.
4. Rz = (1 + CL/Cc)/gm5 puts the left-half-plane zero 1/(Cc (1/gm5 - Rz)) on P2; RB from I6
   and VGS6 at tt.
5. Every corner is evaluated from its own tables (bias current from RB and VGS6, gm through
   gm_from_veff, gds from the table at the device's current density, Cc and the resistors
   from the passives table); the unity-gain frequency target is raised until the worst
   corner meets it, then slew, gain, supply current, the phase-margin estimate and both CMIR
   bounds (One- and Two-Transistor Amplifiers, differential input stage: CMIR) are judged at
   their worst corner, and every miss is listed in one refusal.
Every formula is check()ed (closed form against its sympy derivation) before first use.
"""
import json
import math
import os
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

from bowgm import char
from bowgm import equations as eq
from bowgm.spice import SpiceError, load_limits, load_study, read_toml

FORMULAS = ("gm_from_veff", "veff_from_gm_id", "pair_gain", "cs_mirror_gain", "gbw", "slew_first",
            "slew_limit", "miller_p2", "miller_p3_rz", "miller_zero_rz", "zero_offset_ratio", "cmir_low",
            "cmir_high", "thermal_noise")
FLAVOURS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")
UNITS = {
    "margins": {"unity_gain_freq": "%", "slew_rate": "%", "supply_current": "%", "phase_margin": "deg",
                "dc_gain": "dB", "cmir": "mV"},
    "choices": {"pair": None, "load": None, "mirror": None, "l_pair": "um", "l_load": "um", "l_mirror": "um",
                "gm_id_pair": "/V", "gm_id_out": "/V", "gm_id_mirror": "/V", "i8_over_i7": "x",
                "i7_over_i6": "x", "finger_pair": "um", "finger_load": "um", "finger_mirror": "um",
                "pair_fingers_multiple": "x", "rz_cancels_p2": "x"},
}
SWITCHES = ("MENS", "MENP", "MENN", "MPDB", "MPDN", "MPDO")
WHOLE = ("i8_over_i7", "i7_over_i6", "pair_fingers_multiple")
SCALE = {"%": 0.01, "deg": 1.0, "dB": 1.0, "mV": 1e-3, "um": 1.0, "/V": 1.0, "x": 1.0}
GRID_UM = 0.005
RES_W_UM = 0.35
MAX_ROUNDS = 40
BOLTZMANN = 1.380649e-23


class SizeError(Exception):
    """A specification that can't be read, or a target that can't be met: the message names
    the key or the binding constraint."""


# ---------------------------------------------------------------- the specification


def read_spec(path):
    data = read_toml(path, SizeError)
    # [search] holds the lengths make char characterises (bowgm.char.table_lengths); the
    # sizer reads nothing from it yet.
    known = set(UNITS) | {"switches", "study", "search"}
    for section in data:
        if section not in known:
            raise SizeError(f"{path}: unknown key '{section}'")
    spec = {}
    for section, units in UNITS.items():
        got = data.get(section)
        if not isinstance(got, dict):
            raise SizeError(f"{path}: missing section [{section}]")
        for key in got:
            if key not in units:
                raise SizeError(f"{path}: unknown key '{section}.{key}'")
        for key, unit in units.items():
            if key not in got:
                raise SizeError(f"{path}: missing key '{section}.{key}'")
            spec[key] = _value(path, f"{section}.{key}", got[key], unit)
    sw = data.get("switches")
    if not isinstance(sw, dict):
        raise SizeError(f"{path}: missing section [switches]")
    for key in sw:
        if key not in SWITCHES:
            raise SizeError(f"{path}: unknown key 'switches.{key}'")
    spec["switches"] = {}
    for key in SWITCHES:
        if key not in sw:
            raise SizeError(f"{path}: missing key 'switches.{key}'")
        m = re.fullmatch(r"\s*(\w+)\s+([-+0-9.eE]+)\s*um\s*/\s*([-+0-9.eE]+)\s*um\s*", str(sw[key]))
        if not m or m.group(1) not in FLAVOURS:
            raise SizeError(f"{path}: 'switches.{key}' must read 'FLAVOUR W um / L um', not {sw[key]!r}")
        w, l_um = float(m.group(2)), float(m.group(3))
        if not (w > 0 and l_um > 0):
            raise SizeError(f"{path}: 'switches.{key}' has a size that is not positive")
        spec["switches"][key] = (m.group(1), w, l_um)
    return spec


def _value(path, key, raw, unit):
    if unit is None:
        if raw not in FLAVOURS:
            raise SizeError(f"{path}: '{key}' must be one of {', '.join(FLAVOURS)}, not {raw!r}")
        return raw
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
    if not number > 0 and not (number == 0 and unit in ("%", "deg", "dB", "mV")):
        raise SizeError(f"{path}: '{key}' = {raw!r} is negative or zero")
    if key.split(".")[-1] in WHOLE and number != int(number):
        raise SizeError(f"{path}: '{key}' = {raw!r} must be a whole number")
    return number * SCALE[unit]


# ---------------------------------------------------------------- the tables


class Tables:
    """Lookup tables and passives of one corner, read from tables/ once."""

    def __init__(self, root, corner):
        self.root, self.corner = Path(root), corner
        self._cache = {}
        _, _, rows = char.read_table(self.root / "passives.csv")
        row = [r for r in rows if r["corner"] == corner]
        if len(row) != 1:
            raise SizeError(f"{self.root / 'passives.csv'}: no row for corner {corner}")
        path = self.root / "passives.csv"
        self.passive = {k: char.number(path, row[0], k) for k in char.PASSIVE_COLUMNS[1:]}

    def lookup(self, flavour, l_um):
        key = (flavour, l_um)
        if key not in self._cache:
            path = self.root / f"{flavour}_{char.lname(l_um)}_{self.corner}.csv"
            if not path.is_file():
                raise SizeError(f"{path}: no table for {flavour} at L = {l_um:g} um, corner {self.corner} "
                                f"(make char covers the l_* lists of [search] in {', '.join(char.LENGTH_SPECS)})")
            char.check_corner_header(path, self.corner)
            self._cache[key] = char.lookup(path)
        return self._cache[key]

    def at_density(self, flavour, l_um, id_wl, body=False):
        """gm/ID, gds/ID and VGS at a current density ID/(W/L), interpolated in log density;
        body=True reads the VSB = 0.3 V sweep for VGS (the pair's source sits above vss)."""
        t = self.lookup(flavour, l_um)
        vgs = t["vgs_v"]
        if body:
            dens = t["id_vsb03_a"] / (char.W_UM / l_um)
            return {"vgs": _interp(id_wl, dens, vgs, f"{flavour} L={l_um:g} {self.corner}")}
        dens = t["id_wl_a"]
        where = f"{flavour} L={l_um:g} {self.corner}"
        gm_id = _interp(id_wl, dens, t["gm_s"] / np.maximum(t["id_a"], 1e-30), where)
        gds_id = _interp(id_wl, dens, t["gds_s"] / np.maximum(t["id_a"], 1e-30), where)
        cgg_um = _interp(id_wl, dens, t["cgg_f"], where) / char.W_UM
        return {"gm_id": gm_id, "gds_id": gds_id, "vgs": _interp(id_wl, dens, vgs, where), "cgg_per_um": cgg_um}

    def density_at_gm_id(self, flavour, l_um, gm_id):
        """ID/(W/L) where gm/ID falls to gm_id (on the side above weak inversion's plateau)."""
        t = self.lookup(flavour, l_um)
        g = t["gm_s"] / np.maximum(t["id_a"], 1e-30)
        top = int(np.argmax(g))
        g, dens = g[top:], t["id_wl_a"][top:]
        if not (g[-1] <= gm_id <= g[0]):
            raise SizeError(f"gm/ID = {gm_id:g} /V is outside {flavour} L = {l_um:g} um at {self.corner} "
                            f"({g[-1]:.3g} to {g[0]:.3g} /V)")
        i = int(np.nonzero(g <= gm_id)[0][0])
        f = (gm_id - g[i - 1]) / (g[i] - g[i - 1])
        return math.exp(math.log(dens[i - 1]) + f * (math.log(dens[i]) - math.log(dens[i - 1])))

    def resistor(self, l_um):
        """res_xhigh_po_0p35 of drawn length l_um: sheet resistance per drawn square and ends."""
        return self.passive["rsh_ohm_sq"] * l_um / RES_W_UM + self.passive["r_ends_ohm"]

    def mim(self, w_um, l_um):
        p = self.passive
        return (p["cmim_area_ff_um2"] * w_um * l_um + p["cmim_perim_ff_um"] * 2 * (w_um + l_um) + p["cmim_0_ff"]) * 1e-15


def _interp(x, xs, ys, where):
    if not (xs[0] < x < xs[-1]) or x <= 0:
        raise SizeError(f"current density {x:.3g} A is outside the table of {where}")
    lx = np.log(np.maximum(xs, 1e-30))
    return float(np.interp(math.log(x), lx, ys))


# ---------------------------------------------------------------- evaluation


def phase_margin_deg(f_hz, poles_hz, zeros_hz):
    """180 degrees plus the loop gain's phase at f_hz, for a dominant pole far below f_hz
    (its -90 degrees) and the other poles and zeros given by their place on the s plane in
    Hz (negative: left half plane). A left-half-plane pole lags, a left-half-plane zero
    leads, a right-half-plane zero lags."""
    phase = -90.0
    for p in poles_hz:
        if p >= 0:
            raise ValueError(f"pole {p} Hz is not in the left half plane")
        phase -= math.degrees(math.atan(f_hz / abs(p)))
    for z in zeros_hz:
        if math.isinf(z):
            continue
        phase += math.degrees(math.atan(f_hz / abs(z))) * (1 if z < 0 else -1)
    return 180.0 + phase


def wl(dev):
    return dev["w_um"] / dev["l_um"]


def flavour(dev):
    return dev["model"].replace("sky130_fd_pr__", "")


def bias_current(tab, devices, vdd):
    """I6 from vdd = VGS6(I6) + I6 RB (the enable switch's drop neglected): bisection."""
    m6, rb = devices["M6"], tab.resistor(devices["RB"]["l_um"])
    lo, hi = 1e-9, vdd / rb
    for _ in range(100):
        mid = math.sqrt(lo * hi)
        vgs = tab.at_density(flavour(m6), m6["l_um"], mid / wl(m6))["vgs"]
        if vgs + mid * rb > vdd:
            hi = mid
        else:
            lo = mid
    return math.sqrt(lo * hi)


def device_point(tab, dev, i_d):
    """gm (through gm_from_veff), gds and VGS of a device carrying i_d."""
    p = tab.at_density(flavour(dev), dev["l_um"], i_d / wl(dev))
    veff = eq.veff_from_gm_id(p["gm_id"])
    return {"i": i_d, "veff": veff, "gm": eq.gm_from_veff(i_d, veff), "gds": p["gds_id"] * i_d, "vgs": p["vgs"],
            "cgg": p["cgg_per_um"] * dev["w_um"]}


def vgs_at_vsb(tab, dev, i_d, vsb):
    """VGS at a source-bulk voltage between the table's two sweeps (0 and 0.3 V), linear in VSB."""
    v0 = tab.at_density(flavour(dev), dev["l_um"], i_d / wl(dev))["vgs"]
    v3 = tab.at_density(flavour(dev), dev["l_um"], i_d / wl(dev), body=True)["vgs"]
    return v0 + (v3 - v0) * vsb / char.VSB


def evaluate(sizing, corner, tables_root, cload):
    """The predicted figures of a sizing at one corner, from that corner's tables."""
    for f in FORMULAS:
        eq.check(f)
    tab = Tables(tables_root, corner["name"])
    dev = sizing["devices"]
    vdd = corner["vdd"]
    i6 = bias_current(tab, dev, vdd)
    i7 = i6 * wl(dev["M7"]) / wl(dev["M6"])
    i8 = i6 * wl(dev["M8"]) / wl(dev["M6"])
    m1 = device_point(tab, dev["M1"], i7 / 2)
    m4 = device_point(tab, dev["M4"], i7 / 2)
    m5 = device_point(tab, dev["M5"], i8)
    m7 = device_point(tab, dev["M7"], i7)
    m8 = device_point(tab, dev["M8"], i8)
    cc = tab.mim(dev["Cc"]["w_um"], dev["Cc"]["l_um"])
    rz = tab.resistor(dev["Rz"]["l_um"])
    a1 = eq.pair_gain(m1["gm"], m1["gds"], m4["gds"])
    a2 = abs(eq.cs_mirror_gain(m5["gm"], m5["gds"], m8["gds"]))
    ugf = eq.gbw(m1["gm"], cc) / (2 * math.pi)
    # C1 on n1 is M5's gate (cgg from the table at its current density); the drains of M2 and
    # M4 and the wiring are left out, so the phase margin is an estimate.
    c1 = m5["cgg"]
    p2 = eq.miller_p2(m5["gm"], c1, cload, cc) / (2 * math.pi)
    p3 = eq.miller_p3_rz(rz, c1, cload, cc) / (2 * math.pi)
    z = eq.miller_zero_rz(m5["gm"], cc, rz) / (2 * math.pi)
    pm = phase_margin_deg(ugf, [p2, p3], [z])
    # At the bottom of the CMIR the tail sits at VDSsat7 = Veff7, so M1's VSB is Veff7; its
    # Vtn is VGS1 - Veff1 there (Veff = 2/(gm/ID): the square-law form stays true, DR-5).
    vtn1 = vgs_at_vsb(tab, dev["M1"], i7 / 2, m7["veff"]) - m1["veff"]
    vtp3 = m4["vgs"] - m4["veff"]
    low = eq.cmir_low(m7["veff"], vtn1, m1["veff"])
    high = eq.cmir_high(vdd, m4["veff"], vtp3, vtn1)
    noise = eq.thermal_noise(m1["gm"], m4["gm"], corner["temp"] + 273.15)
    return {
        "i6_ua": i6 * 1e6, "i7_ua": i7 * 1e6, "i8_ua": i8 * 1e6, "idd_ua": (i6 + i7 + i8) * 1e6,
        "gm1_us": m1["gm"] * 1e6, "gm3_us": m4["gm"] * 1e6, "gm5_us": m5["gm"] * 1e6, "cc_pf": cc * 1e12, "rz_kohm": rz / 1e3,
        "rb_kohm": tab.resistor(dev["RB"]["l_um"]) / 1e3,
        "gain_db": 20 * math.log10(a1 * a2), "ugf_mhz": ugf / 1e6, "pm_est_deg": pm,
        "p2_mhz": p2 / 1e6, "p3_mhz": p3 / 1e6, "zero_mhz": z / 1e6, "c1_pf": c1 * 1e12,
        "slew_rise_vus": eq.slew_first(i7, cc) / 1e6, "slew_fall_vus": eq.slew_limit(i7, i8, cc, cload) / 1e6,
        "cmir_low_v": low, "cmir_high_v": high, "vn_thermal_nv": math.sqrt(noise) * 1e9,
    }


# ---------------------------------------------------------------- design


def quantise(w_um, finger, multiple=1):
    nf = max(multiple, int(round(w_um / finger / multiple)) * multiple)
    return nf


def mos(model, w_finger, l_um, nf):
    w_finger = round(w_finger / GRID_UM) * GRID_UM
    return {"model": f"sky130_fd_pr__{model}", "w_um": round(w_finger * nf, 6), "l_um": l_um, "nf": nf,
            "w_finger_um": round(w_finger, 6), "m": 1}


def res_length(tab, ohms):
    l_um = (ohms - tab.passive["r_ends_ohm"]) * RES_W_UM / tab.passive["rsh_ohm_sq"]
    return round(l_um / GRID_UM) * GRID_UM


def mim_side(tab, farads):
    p = tab.passive
    a, b, c = p["cmim_area_ff_um2"], 4 * p["cmim_perim_ff_um"], p["cmim_0_ff"] - farads * 1e15
    side = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    return round(side / GRID_UM) * GRID_UM


def design_at(spec, ugf_hz, tab, typ, cload):
    """One sizing for a unity-gain frequency target at the typical corner's tables."""
    s = spec
    k, r7 = int(s["i8_over_i7"]), int(s["i7_over_i6"])
    ratio = 2 * k * s["gm_id_out"] / s["gm_id_pair"]          # gm5/gm1
    cc = math.tan(math.radians(s["pm_target"])) * cload / ratio
    gm1 = 2 * math.pi * ugf_hz * cc
    veff1 = eq.veff_from_gm_id(s["gm_id_pair"])
    i1 = gm1 * veff1 / 2                                       # gm_from_veff(i1, veff1) = gm1
    i7, i8 = 2 * i1, 2 * i1 * k
    dens1 = tab.density_at_gm_id(s["pair"], s["l_pair"], s["gm_id_pair"])
    dens5 = tab.density_at_gm_id(s["load"], s["l_load"], s["gm_id_out"])
    dens7 = tab.density_at_gm_id(s["mirror"], s["l_mirror"], s["gm_id_mirror"])
    nf1 = quantise(i1 / dens1 * s["l_pair"], s["finger_pair"], int(s["pair_fingers_multiple"]))
    wl5 = i8 / dens5
    wl4 = wl5 / eq.zero_offset_ratio(1.0, float(k))            # (W/L)5/(W/L)4 = 2 (W/L)8/(W/L)7
    nf4 = quantise(wl4 * s["l_load"], s["finger_load"])
    nf6 = quantise(i7 / r7 / dens7 * s["l_mirror"], s["finger_mirror"])
    dev = {
        "M1": mos(s["pair"], s["finger_pair"], s["l_pair"], nf1),
        "M2": mos(s["pair"], s["finger_pair"], s["l_pair"], nf1),
        "M3": mos(s["load"], s["finger_load"], s["l_load"], nf4),
        "M4": mos(s["load"], s["finger_load"], s["l_load"], nf4),
        "M5": mos(s["load"], s["finger_load"], s["l_load"], nf4 * 2 * k),
        "M6": mos(s["mirror"], s["finger_mirror"], s["l_mirror"], nf6),
        "M7": mos(s["mirror"], s["finger_mirror"], s["l_mirror"], nf6 * r7),
        "M8": mos(s["mirror"], s["finger_mirror"], s["l_mirror"], nf6 * r7 * k),
    }
    for name, (model, w, l_um) in s["switches"].items():
        dev[name] = mos(model, w, l_um, 1)
    side = mim_side(tab, cc)
    dev["Cc"] = {"model": "sky130_fd_pr__cap_mim_m3_1", "w_um": side, "l_um": side, "m": 1}
    # RB from I6 at tt with VGS6 at M6's drawn density; Rz from gm5 at tt.
    i6 = i7 / r7
    vgs6 = tab.at_density(s["mirror"], s["l_mirror"], i6 / wl(dev["M6"]))["vgs"]
    dev["RB"] = {"model": "sky130_fd_pr__res_xhigh_po_0p35", "w_um": RES_W_UM,
                 "l_um": res_length(tab, (typ["vdd"] - vgs6) / i6), "m": 1}
    gm5 = eq.gm_from_veff(i8, eq.veff_from_gm_id(s["gm_id_out"]))
    cc_drawn = tab.mim(side, side)
    dev["Rz"] = {"model": "sky130_fd_pr__res_xhigh_po_0p35", "w_um": RES_W_UM,
                 "l_um": res_length(tab, s["rz_cancels_p2"] * (1 + cload / cc_drawn) / gm5), "m": 1}
    order = ["M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", *s["switches"], "Cc", "Rz", "RB"]
    return {name: dev[name] for name in order}


def size(spec_path, limits_path, tables_root):
    spec = read_spec(spec_path)
    try:
        limits = load_limits(limits_path)
    except SpiceError as err:
        raise SizeError(str(err)) from None
    rows = {r["name"]: r for r in limits.get("spec", [])}
    for need in ("dc_gain", "unity_gain_freq", "phase_margin", "slew_rate", "supply_current"):
        if need not in rows:
            raise SizeError(f"{limits_path}: no [[spec]] row {need}")
    corners = limits["corner"]
    typ = next((c for c in corners if c["name"] == "tt"), None)
    if typ is None:
        raise SizeError(f"{limits_path}: no corner tt")
    cload = typ["params"]["cload"]
    spec["pm_target"] = rows["phase_margin"]["min"] + spec["phase_margin"]
    ugf_need = rows["unity_gain_freq"]["min"] * 1e6 * (1 + spec["unity_gain_freq"])
    tab = Tables(tables_root, "tt")
    target = ugf_need
    for _ in range(MAX_ROUNDS):
        devices = design_at(spec, target, tab, typ, cload)
        sizing = {"devices": devices}
        pred = {c["name"]: evaluate(sizing, c, tables_root, c["params"]["cload"]) for c in corners}
        worst = min(p["ugf_mhz"] for p in pred.values()) * 1e6
        if worst >= ugf_need:
            break
        target *= ugf_need / worst * 1.01
    else:
        raise SizeError(f"unity_gain_freq: {MAX_ROUNDS} rounds did not bring the worst corner to "
                        f"{ugf_need / 1e6:.3g} MHz (last {worst / 1e6:.3g} MHz)")
    judge(spec, rows, corners, pred)
    try:
        study = load_study(spec_path)
    except SpiceError as err:
        raise SizeError(str(err)) from None
    crossings = {}
    for c in study:
        corner = {**c, "params": typ["params"]}
        p = evaluate({"devices": devices}, corner, tables_root, cload)
        crossings[c["name"]] = {
            "vdd_v": c["vdd"], "temp_c": c["temp"], "cmir_low_v": round(p["cmir_low_v"], 4),
            "cmir_high_v": round(p["cmir_high_v"], 4),
            "vlo_above_low_v": round(typ["params"]["vlo"] - p["cmir_low_v"], 4),
            "vhi_below_high_v": round(p["cmir_high_v"] - typ["params"]["vhi"], 4)}
    return {
        "about": ("Generated by bowgm size (python -m bowgm size) from specs/ota.toml, signoff/ota.limits.toml "
                  "and tables/; do not edit. w_um is the total width over nf fingers (the model's convention); "
                  "w_finger_um is the width Magic's generator draws per finger."),
        "cell": "ota",
        "ports": ["vdd", "vss", "inp", "inn", "out", "en"],
        "devices": devices,
        "ugf_target_tt_mhz": round(target / 1e6, 4),
        "predicted": {name: {k: round(v, 4) for k, v in p.items()} for name, p in pred.items()},
        "study": crossings,
    }


# The figures judge() reads at every corner; a missing or non-finite one is a refusal.
JUDGED = ("slew_rise_vus", "slew_fall_vus", "gain_db", "idd_ua", "pm_est_deg", "cmir_low_v", "cmir_high_v")


def judge(spec, rows, corners, pred):
    """Every row the equations predict (slew on each edge, gain, supply current, phase margin,
    both CMIR bounds), at its worst corner, against the specification's limit with the margin
    of the sizer's input. All misses are raised together in one SizeError, a line each naming
    the row, the corner, the predicted figure, the limit, the margin and the choice that moves
    the figure. The hints for supply_current, phase_margin and the top of the CMIR give the
    direction seen when that one choice alone was changed in specs/ota.toml and the OTA re-sized."""
    names = [c["name"] for c in corners]
    if sorted(pred) != sorted(names):
        raise SizeError(f"predictions for corners {sorted(pred)}, specification's corners {sorted(names)}")
    for name in names:
        for key in JUDGED:
            v = pred[name].get(key)
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
                raise SizeError(f"{key} at {name}: no predicted figure ({v!r})")
    params = {c["name"]: c["params"] for c in corners}
    misses = []

    def worst(key, fn):
        name = fn(names, key=lambda c: pred[c][key])
        return pred[name][key], name

    def miss(row, key, got, where, word, need, limit, unit, margin, hint):
        misses.append(f"{row}: {key} = {got:.4g} {unit} at {where}, {word} {need:.4g} {unit} "
                      f"(limit {limit:g} {unit}, margin {margin}); {hint}")

    m = spec["slew_rate"]
    need = rows["slew_rate"]["min"] * (1 + m)
    for key in ("slew_rise_vus", "slew_fall_vus"):
        got, where = worst(key, min)
        if got < need:
            miss("slew_rate", key, got, where, "under", need, rows["slew_rate"]["min"], "V/us", f"{m * 100:g} %",
                 "lower choices.gm_id_pair (more I7 per gm1)")
    m = spec["dc_gain"]
    need = rows["dc_gain"]["min"] + m
    got, where = worst("gain_db", min)
    if got < need:
        miss("dc_gain", "gain_db", got, where, "under", need, rows["dc_gain"]["min"], "dB", f"{m:g} dB",
             "lengthen choices.l_pair or l_load")
    m = spec["supply_current"]
    need = rows["supply_current"]["max"] * (1 - m)
    got, where = worst("idd_ua", max)
    if got > need:
        miss("supply_current", "idd_ua", got, where, "over", need, rows["supply_current"]["max"], "uA", f"{m * 100:g} %",
             "raise choices.gm_id_out or i8_over_i7 (less current for the same gm5/gm1; the phase margin falls)")
    m = spec["phase_margin"]
    need = rows["phase_margin"]["min"] + m
    got, where = worst("pm_est_deg", min)
    if got < need:
        miss("phase_margin", "pm_est_deg", got, where, "under", need, rows["phase_margin"]["min"], "deg", f"{m:g} deg",
             "raise choices.rz_cancels_p2 (a lower zero, more lead at the UGF) or lower gm_id_out "
             "(the supply current rises)")
    # CMIR (One- and Two-Transistor Amplifiers, differential input stage): [vlo, vhi] of each
    # corner inside both bounds with the margin; the worst corner is the one nearest its bound.
    m = spec["cmir"]
    where = max(names, key=lambda c: pred[c]["cmir_low_v"] - params[c]["vlo"])
    low, vlo = pred[where]["cmir_low_v"], params[where]["vlo"]
    if low > vlo - m:
        misses.append(f"cmir: bottom bound cmir_low_v = {low:.4g} V at {where}, over {vlo - m:.4g} V "
                      f"(vlo = {vlo:g} V, margin {m * 1e3:g} mV); raise choices.gm_id_pair or gm_id_mirror")
    where = min(names, key=lambda c: pred[c]["cmir_high_v"] - params[c]["vhi"])
    high, vhi = pred[where]["cmir_high_v"], params[where]["vhi"]
    if high < vhi + m:
        misses.append(f"cmir: top bound cmir_high_v = {high:.4g} V at {where}, under {vhi + m:.4g} V "
                      f"(vhi = {vhi:g} V, margin {m * 1e3:g} mV); raise choices.gm_id_out "
                      f"(M3 and M4 run at M5's current density)")
    if misses:
        raise SizeError(f"{len(misses)} row(s) miss the specification's limit with its margin at the worst corner:\n  "
                        + "\n  ".join(misses))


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
    """python -m bowgm size OUT.json [SPEC] [LIMITS] [TABLES]"""
    if not 2 <= len(argv) <= 5:
        print("usage: python -m bowgm size OUT.json [specs/ota.toml] [signoff/ota.limits.toml] [tables]", file=sys.stderr)
        return 2
    out = argv[1]
    spec = argv[2] if len(argv) > 2 else "specs/ota.toml"
    limits = argv[3] if len(argv) > 3 else "signoff/ota.limits.toml"
    tables = argv[4] if len(argv) > 4 else "tables"
    try:
        data = size(spec, limits, tables)
    except (SizeError, char.TableError, eq.CheckError) as err:
        print(f"size: {err}", file=sys.stderr)
        return 1
    write_atomic(out, data)
    for name, p in data["predicted"].items():
        print(f"size: {name}: " + ", ".join(f"{k} = {v:.4g}" for k, v in p.items()))
    for name, p in data["study"].items():
        print(f"size: study {name} (not in the specification): " + ", ".join(f"{k} = {v:.4g}" for k, v in p.items()))
    return 0
