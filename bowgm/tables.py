"""The device and passive tables of one corner, as the sizer reads them (architecture 5.1).

Each lookup table (tables/FLAVOUR_LNAME_CORNER.csv) is read once a process and kept; a
table of another corner, or a length the tables do not hold, is an error naming the file.
Interpolation is in the log of the current density ID/(W/L), the table's own axis.
"""
import math
from pathlib import Path

import numpy as np

from bowgm import char

RES_W_UM = 0.35
_CACHE = {}


class TableLookupError(Exception):
    """A density outside a table, a missing table or a missing corner: names the table."""


def _l_of(path):
    """L in um from a table's device line ('device: MODEL, L = 2 um, ...')."""
    head, _, _ = char.read_table(path)
    for h in head:
        if h.startswith("device: "):
            return float(h.split("L = ")[1].split()[0])
    raise TableLookupError(f"{path}: no device line in the header")


def _load(path, corner):
    key = (str(Path(path).resolve()), corner)
    if key not in _CACHE:
        if not Path(path).is_file():
            raise TableLookupError(f"{path}: no such table")
        char.check_corner_header(path, corner)
        t = char.lookup(path)
        idd = np.maximum(t["id_a"], 1e-30)
        t["log_dens"] = np.log(np.maximum(t["id_wl_a"], 1e-30))
        t["gm_per_id"] = t["gm_s"] / idd
        t["gds_per_id"] = t["gds_s"] / idd
        t["body_dens"] = t["id_vsb03_a"] / (char.W_UM / _l_of(path))
        t["log_body_dens"] = np.log(np.maximum(t["body_dens"], 1e-30))
        _CACHE[key] = t
    return _CACHE[key]


class Tables:
    """Lookup tables and passives of one corner."""

    def __init__(self, root, corner):
        self.root, self.corner = Path(root), corner
        self._tables = {}
        path = self.root / "passives.csv"
        key = (str(path.resolve()), "passives", corner)
        if key not in _CACHE:
            _, _, rows = char.read_table(path)
            row = [r for r in rows if r["corner"] == corner]
            if len(row) != 1:
                raise TableLookupError(f"{path}: no row for corner {corner}")
            _CACHE[key] = {k: char.number(path, row[0], k) for k in char.PASSIVE_COLUMNS[1:]}
        self.passive = _CACHE[key]

    def lookup(self, flavour, l_um):
        key = (flavour, l_um)
        got = self._tables.get(key)
        if got is None:
            path = self.root / f"{flavour}_{char.lname(l_um)}_{self.corner}.csv"
            if not path.is_file():
                raise TableLookupError(f"{path}: no table for {flavour} at L = {l_um:g} um, corner {self.corner}")
            got = self._tables[key] = _load(path, self.corner)
        return got

    def at_density(self, flavour, l_um, id_wl):
        """gm/ID, gds/ID, VGS and the capacitances per um of width at a current density
        ID/(W/L), interpolated in log density."""
        t = self.lookup(flavour, l_um)
        if not (id_wl > 0 and t["id_wl_a"][0] < id_wl < t["id_wl_a"][-1]):
            where = f"{flavour} L={l_um:g} {self.corner}"
            raise TableLookupError(f"current density {id_wl:.3g} A is outside the table of {where}")
        x = math.log(id_wl)
        ld = t["log_dens"]
        out = {"gm_id": float(np.interp(x, ld, t["gm_per_id"])),
               "gds_id": float(np.interp(x, ld, t["gds_per_id"])),
               "vgs": float(np.interp(x, ld, t["vgs_v"]))}
        for col in ("cgg_f", "cgg_tot_f", "cgd_f", "cdd_f", "cdg_f"):
            if col in t:
                out[col.replace("_f", "_per_um")] = float(np.interp(x, ld, t[col])) / char.W_UM
        return out

    def vgs_body(self, flavour, l_um, id_wl):
        """VGS at VSB = 0.3 V (the table's second sweep) at a current density."""
        t = self.lookup(flavour, l_um)
        dens = t["body_dens"]
        if not (id_wl > 0 and dens[0] < id_wl < dens[-1]):
            where = f"{flavour} L={l_um:g} {self.corner} (VSB = {char.VSB} V)"
            raise TableLookupError(f"current density {id_wl:.3g} A is outside the table of {where}")
        return float(np.interp(math.log(id_wl), t["log_body_dens"], t["vgs_v"]))

    def current_at_vgs(self, flavour, l_um, w_um, vgs):
        """ID of a device of width w_um at a VGS (magnitudes for the pfets), from the table's
        sweep at VDS = 0.9 V: the large-signal current of a stage driven hard."""
        t = self.lookup(flavour, l_um)
        if not (t["vgs_v"][0] <= vgs <= t["vgs_v"][-1]):
            raise TableLookupError(f"VGS = {vgs:.3g} V is outside the table of {flavour} L={l_um:g} {self.corner}")
        return float(np.interp(vgs, t["vgs_v"], t["id_a"])) * w_um / char.W_UM

    def sweep_at_vgs(self, flavour, l_um, w_um, vgs):
        """ID and gm/ID of a device of width w_um at each VGS of an array (magnitudes for the
        pfets), from the sweep at VDS = 0.9 V: (id array, gm/ID array)."""
        t = self.lookup(flavour, l_um)
        vgs = np.asarray(vgs, dtype=float)
        if vgs.size == 0 or not (t["vgs_v"][0] <= vgs.min() and vgs.max() <= t["vgs_v"][-1]):
            raise TableLookupError(f"VGS {vgs.min() if vgs.size else 'none'} to {vgs.max() if vgs.size else 'none'} V "
                                   f"is outside the table of {flavour} L={l_um:g} {self.corner}")
        return np.interp(vgs, t["vgs_v"], t["id_a"]) * w_um / char.W_UM, np.interp(vgs, t["vgs_v"], t["gm_per_id"])

    def density_at_gm_id(self, flavour, l_um, gm_id):
        """ID/(W/L) where gm/ID falls to gm_id (on the side above weak inversion's plateau)."""
        t = self.lookup(flavour, l_um)
        g = t["gm_per_id"]
        top = int(np.argmax(g))
        g, dens = g[top:], t["id_wl_a"][top:]
        if not (g[-1] <= gm_id <= g[0]):
            raise TableLookupError(f"gm/ID = {gm_id:g} /V is outside {flavour} L = {l_um:g} um at {self.corner} "
                                   f"({g[-1]:.3g} to {g[0]:.3g} /V)")
        i = int(np.nonzero(g <= gm_id)[0][0])
        if i == 0:
            return float(dens[0])
        f = (gm_id - g[i - 1]) / (g[i] - g[i - 1])
        return math.exp(math.log(dens[i - 1]) + f * (math.log(dens[i]) - math.log(dens[i - 1])))

    def resistor(self, l_um):
        """res_xhigh_po_0p35 of drawn length l_um: sheet resistance per drawn square and ends."""
        return self.passive["rsh_ohm_sq"] * l_um / RES_W_UM + self.passive["r_ends_ohm"]

    def mim(self, w_um, l_um):
        """cap_mim_m3_1 of drawn w x l: area, perimeter and constant terms of the table."""
        p = self.passive
        return (p["cmim_area_ff_um2"] * w_um * l_um + p["cmim_perim_ff_um"] * 2 * (w_um + l_um) + p["cmim_0_ff"]) * 1e-15

    def res_length(self, ohms):
        """Drawn length of res_xhigh_po_0p35 for a resistance, on no grid."""
        return (ohms - self.passive["r_ends_ohm"]) * RES_W_UM / self.passive["rsh_ohm_sq"]

    def mim_side(self, farads):
        """Side of the square cap_mim_m3_1 that holds a capacitance, on no grid."""
        p = self.passive
        a, b, c = p["cmim_area_ff_um2"], 4 * p["cmim_perim_ff_um"], p["cmim_0_ff"] - farads * 1e15
        return (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
