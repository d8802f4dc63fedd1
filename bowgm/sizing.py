"""Reader of a sizing file (designs/NAME/NAME.sizing.json and build/NAME/NAME.sizing.json).

The sizing file is the single source of device sizes for the schematic (netlist/build.py) and
the layout (layout/NAME.py); both read it through load_sizing(). Its devices are those of the
block's designs/NAME/topology.toml (NAME from the file's "cell"), each with the keys of its
kind. A missing file, garbled JSON, a missing device or key, or a size that is not a positive
number is an error that names the file and the key.
"""
import json
from pathlib import Path

from bowgm.designs import ROOT, DesignError, load_topology

MOS_KEYS = ("model", "w_um", "l_um", "nf", "w_finger_um")
KIND_KEYS = {"mos": MOS_KEYS, "res": ("model", "w_um", "l_um"), "cap": ("model", "w_um", "l_um")}
MOS_MODELS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
              "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"}
FIXED_MODELS = {"res": "sky130_fd_pr__res_xhigh_po_0p35", "cap": "sky130_fd_pr__cap_mim_m3_1"}


class SizingError(Exception):
    """A sizing file that cannot serve: the message names the file and the key."""


def _positive(path, name, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise SizingError(f"{path}: device '{name}' key '{key}' is not a positive number: {value!r}")


def load_sizing(path, root=ROOT):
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
    if not isinstance(data.get("cell"), str):
        raise SizingError(f"{path}: missing key 'cell' (the block whose topology it sizes)")
    try:
        kinds = {dev: kind for dev, (kind, _) in load_topology(data["cell"], root)["devices"].items()}
    except DesignError as err:
        raise SizingError(f"{path}: cell '{data['cell']}': {err}") from None
    devices = data["devices"]
    for name, kind in kinds.items():
        keys = KIND_KEYS[kind]
        if name not in devices:
            raise SizingError(f"{path}: missing device '{name}'")
        dev = devices[name]
        for key in keys:
            if key not in dev:
                raise SizingError(f"{path}: device '{name}' has no key '{key}'")
            if key != "model":
                _positive(path, name, key, dev[key])
        model = dev["model"]
        if kind in FIXED_MODELS:
            if model != FIXED_MODELS[kind]:
                raise SizingError(f"{path}: device '{name}' must be {FIXED_MODELS[kind]}, not '{model}'")
        elif model not in MOS_MODELS:
            raise SizingError(f"{path}: device '{name}' has an unknown model '{model}'")
        if "nf" in keys:
            if not isinstance(dev["nf"], int):
                raise SizingError(f"{path}: device '{name}' key 'nf' is not a whole number")
            if abs(dev["w_finger_um"] * dev["nf"] - dev["w_um"]) > 1e-9:
                raise SizingError(f"{path}: device '{name}': w_finger_um x nf is not w_um")
    unknown = sorted(set(devices) - set(kinds))
    if unknown:
        raise SizingError(f"{path}: unknown device '{unknown[0]}'")
    return data
