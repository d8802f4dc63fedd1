"""What the kit's device generators can draw: the smallest and largest W and L of each
device, read from the defaults of Magic's sky130 generators ($PDK_ROOT/sky130A/libs.tech/
magic/sky130A.tcl, procedures sky130::DEVICE_defaults: lmin, wmin, lmax, wmax), and the
manufacturing grid. Every size the sizer writes is held to them (a violation names the
device)."""
import os
import re
from pathlib import Path

GRID_UM = 0.005
TCL = "sky130A/libs.tech/magic/sky130A.tcl"


class DrawError(Exception):
    """A size the kit's generators cannot draw: the message names the device."""


_LIMITS = {}


def generator_limits(model, tcl=None):
    """{'wmin', 'lmin', 'wmax', 'lmax'} of a kit device (None where the generator sets no
    bound). A missing file or device is an error."""
    if tcl is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise DrawError("PDK_ROOT is not set: the device generators' limits can't be read")
        tcl = Path(root) / TCL
    key = (str(tcl), model)
    if key not in _LIMITS:
        try:
            text = Path(tcl).read_text()
        except OSError as err:
            raise DrawError(f"{tcl}: cannot read ({err.strerror})") from None
        m = re.search(r"proc sky130::" + re.escape(model) + r"_defaults \{\} \{\s*return \{(.*?)\}\s*\}", text, re.S)
        if not m:
            raise DrawError(f"{model}: no generator defaults in {tcl}")
        body = m.group(1)
        out = {}
        for name in ("wmin", "lmin", "wmax", "lmax"):
            v = re.search(r"(?:^|\s)" + name + r"\s+([0-9.]+)", body)
            out[name] = float(v.group(1)) if v else None
        if out["wmin"] is None or out["lmin"] is None:
            raise DrawError(f"{model}: the generator's defaults give no wmin or lmin")
        _LIMITS[key] = out
    return _LIMITS[key]


def on_grid(x):
    return abs(x / GRID_UM - round(x / GRID_UM)) < 1e-6


def check_drawable(devices, tcl=None):
    """Raise DrawError naming the first device whose drawn W (per finger for MOS), L or grid
    the kit's generator cannot draw."""
    for name, d in devices.items():
        model = d["model"].replace("sky130_fd_pr__", "")
        lim = generator_limits(f"sky130_fd_pr__{model}", tcl)
        w = d.get("w_finger_um", d["w_um"])
        l_um = d["l_um"]
        for what, x, lo, hi in (("w", w, lim["wmin"], lim["wmax"]), ("l", l_um, lim["lmin"], lim["lmax"])):
            if x < lo - 1e-9:
                raise DrawError(f"{name}: {what} = {x:g} um is under the kit generator's smallest, {lo:g} um "
                                f"({d['model']})")
            if hi is not None and hi > 0 and x > hi + 1e-9:
                raise DrawError(f"{name}: {what} = {x:g} um is over the kit generator's largest, {hi:g} um "
                                f"({d['model']})")
            if not on_grid(x):
                raise DrawError(f"{name}: {what} = {x:g} um is off the {GRID_UM:g} um grid")
        if "nf" in d and (not isinstance(d["nf"], int) or d["nf"] < 1):
            raise DrawError(f"{name}: nf = {d['nf']!r} is not a whole number of fingers")


def kit_mismatch(kit, models):
    """sw_mm_vth0_<model> of the kit (the threshold's mismatch coefficient, in V um; the
    model's delvto term divides it by sqrt(W L), W the total over the fingers), a tuple in the
    order of models. Read from the kit's continuous/models_global.spice."""
    from bowgm.spice import SpiceError, combined
    key = ("mm", kit, tuple(models))
    if key not in _LIMITS:
        try:
            path = combined(kit) / "continuous" / "models_global.spice"
            text = path.read_text()
        except (OSError, SpiceError) as err:
            raise DrawError(f"the kit's mismatch parameters can't be read: {err}") from None
        out = []
        for name in models:
            m = re.search(rf"sw_mm_vth0_{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
            if not m:
                raise DrawError(f"{path}: no sw_mm_vth0_{name}")
            out.append(float(m.group(1)))
        _LIMITS[key] = tuple(out)
    return _LIMITS[key]
