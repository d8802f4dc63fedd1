"""Reader of a sizing file (designs/ota/ota.sizing.json and build/ota/ota.sizing.json).

The sizing file is the single source of device sizes for the schematic (netlist/ota.py) and
the layout (layout/ota.py); both read it through load_sizing(). A missing file, garbled JSON,
a missing device or key, or a size that is not a positive number is an error that names the
file and the key.
"""
import json
from pathlib import Path

MOS_KEYS = ("model", "w_um", "l_um", "nf", "w_finger_um")
KEYS = {
    **{name: MOS_KEYS for name in ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8",
                                   "MENS", "MENP", "MENN", "MPDB", "MPDN", "MPDO")},
    "Rz": ("model", "w_um", "l_um"),
    "RB": ("model", "w_um", "l_um"),
    "Cc": ("model", "w_um", "l_um"),
}
MOS_MODELS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
              "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"}
FIXED_MODELS = {"Rz": "sky130_fd_pr__res_xhigh_po_0p35", "RB": "sky130_fd_pr__res_xhigh_po_0p35",
                "Cc": "sky130_fd_pr__cap_mim_m3_1"}


class SizingError(Exception):
    """A sizing file that cannot serve: the message names the file and the key."""


def _positive(path, name, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise SizingError(f"{path}: device '{name}' key '{key}' is not a positive number: {value!r}")


def load_sizing(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise SizingError(f"{path}: cannot read the sizing file ({err.strerror})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as err:
        raise SizingError(f"{path}: garbled sizing file: {err}") from None
    if not isinstance(data, dict) or not isinstance(data.get("devices"), dict):
        raise SizingError(f"{path}: missing key 'devices'")
    devices = data["devices"]
    for name, keys in KEYS.items():
        if name not in devices:
            raise SizingError(f"{path}: missing device '{name}'")
        dev = devices[name]
        for key in keys:
            if key not in dev:
                raise SizingError(f"{path}: device '{name}' has no key '{key}'")
            if key != "model":
                _positive(path, name, key, dev[key])
        model = dev["model"]
        if name in FIXED_MODELS:
            if model != FIXED_MODELS[name]:
                raise SizingError(f"{path}: device '{name}' must be {FIXED_MODELS[name]}, not '{model}'")
        elif model not in MOS_MODELS:
            raise SizingError(f"{path}: device '{name}' has an unknown model '{model}'")
        if "nf" in keys:
            if not isinstance(dev["nf"], int):
                raise SizingError(f"{path}: device '{name}' key 'nf' is not a whole number")
            if abs(dev["w_finger_um"] * dev["nf"] - dev["w_um"]) > 1e-9:
                raise SizingError(f"{path}: device '{name}': w_finger_um x nf is not w_um")
    unknown = sorted(set(devices) - set(KEYS))
    if unknown:
        raise SizingError(f"{path}: unknown device '{unknown[0]}'")
    return data
