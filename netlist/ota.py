"""Schematic of the two-stage Miller OTA with enable and power-down (architecture 2.1 to 2.3).

Hdl21 with sky130-hdl21 (versions pinned in netlist/requirements.txt). Reads the sizing file
and writes the SPICE subcircuit `ota vdd vss inp inn out en`. This file holds the topology
only: every size comes from the sizing file.

    python netlist/ota.py SIZING.json OUT.spice

Topology (device names of the offset formula, Operational Amplifier, section II):
  M1, M2  input pair; M1 gate = inn on the diode side (d1), M2 gate = inp on the n1 side,
          so that inp is the non-inverting input once M5 inverts (design review DR-1).
  M3, M4  mirror load, M3 diode-connected at d1, M4 drain = n1.
  M5      second stage, common source, gate n1.
  M6      bias diode at nb; M7 tail and M8 second-stage sink mirrored from it.
  Rz, Cc  nulling resistor and Miller capacitor from n1 to out: Rz n1 -> nz, Cc top plate
          (capm, first terminal) on nz, bottom plate (met3) on out.
  RB      bias resistor from rt into nb; MENS the enable switch from vdd to rt.
  MENP, MENN  inverter en -> enb.
  MPDB    pulls nb (gates of M6, M7, M8) to vss while en = 0.
  MPDN    pulls n1 (gate of M5) to vdd while en = 0.
  MPDO    pulls out to vss while en = 0.
"""
import json
import sys
from pathlib import Path

import hdl21 as h
import sky130_hdl21 as sky
from sky130_hdl21.primitives import primitives as prim

MOS = {
    "sky130_fd_pr__nfet_01v8": prim.NMOS_1p8V_STD,
    "sky130_fd_pr__nfet_01v8_lvt": prim.NMOS_1p8V_LOW,
    "sky130_fd_pr__pfet_01v8": prim.PMOS_1p8V_STD,
    "sky130_fd_pr__pfet_01v8_lvt": prim.PMOS_1p8V_LOW,
}

# name: (drain, gate, source, bulk) for the MOS devices
MOS_NETS = {
    "M1": ("d1", "inn", "tail", "vss"),
    "M2": ("n1", "inp", "tail", "vss"),
    "M3": ("d1", "d1", "vdd", "vdd"),
    "M4": ("n1", "d1", "vdd", "vdd"),
    "M5": ("out", "n1", "vdd", "vdd"),
    "M6": ("nb", "nb", "vss", "vss"),
    "M7": ("tail", "nb", "vss", "vss"),
    "M8": ("out", "nb", "vss", "vss"),
    "MENS": ("rt", "enb", "vdd", "vdd"),
    "MENP": ("enb", "en", "vdd", "vdd"),
    "MENN": ("enb", "en", "vss", "vss"),
    "MPDB": ("nb", "enb", "vss", "vss"),
    "MPDN": ("n1", "en", "vdd", "vdd"),
    "MPDO": ("out", "enb", "vss", "vss"),
}
# name: (first terminal, second terminal, substrate); the MIM's first terminal is its top plate
RES_NETS = {"Rz": ("n1", "nz", "vss"), "RB": ("rt", "nb", "vss")}
CAP_NETS = {"Cc": ("nz", "out")}
PORTS = ["vdd", "vss", "inp", "inn", "out", "en"]


class SizingError(Exception):
    pass


def load_sizing(path):
    """Read the sizing file; a missing file, garbled JSON or a missing key names itself."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise SizingError(f"{path}: cannot read the sizing file ({err.strerror})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as err:
        raise SizingError(f"{path}: garbled sizing file: {err}") from None
    devices = data.get("devices")
    if not isinstance(devices, dict):
        raise SizingError(f"{path}: missing key 'devices'")
    need = {**{n: ("model", "w_um", "l_um", "nf") for n in MOS_NETS},
            **{n: ("model", "l_um") for n in RES_NETS},
            **{n: ("model", "w_um", "l_um") for n in CAP_NETS}}
    for name, keys in need.items():
        if name not in devices:
            raise SizingError(f"{path}: missing device '{name}'")
        for key in keys:
            if key not in devices[name]:
                raise SizingError(f"{path}: device '{name}' has no key '{key}'")
            if key != "model":
                value = devices[name][key]
                if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
                    raise SizingError(f"{path}: device '{name}' key '{key}' is not a positive number")
        if name in MOS_NETS and devices[name]["model"] not in MOS:
            raise SizingError(f"{path}: device '{name}' has an unknown model '{devices[name]['model']}'")
    if devices["Rz"]["model"] != "sky130_fd_pr__res_xhigh_po_0p35" or devices["RB"]["model"] != "sky130_fd_pr__res_xhigh_po_0p35":
        raise SizingError(f"{path}: Rz and RB must be sky130_fd_pr__res_xhigh_po_0p35")
    if devices["Cc"]["model"] != "sky130_fd_pr__cap_mim_m3_1":
        raise SizingError(f"{path}: Cc must be sky130_fd_pr__cap_mim_m3_1")
    return data


def um(value):
    """A length in um, written as a bare number: the kit's models run with scale = 1e-6,
    so w = 20 is 20 um (sky130-hdl21's own defaults are in these units too)."""
    return h.prefix.Prefixed(number=h.prefix.Decimal(str(value)))


def build(sizing):
    dev = sizing["devices"]
    ota = h.Module(name="ota")
    for port in PORTS:
        ota.add(h.Port(name=port))
    nets = {port: getattr(ota, port) for port in PORTS}
    internal = {n for t in (*MOS_NETS.values(), *RES_NETS.values(), *CAP_NETS.values()) for n in t} - set(PORTS)
    for net in sorted(internal):
        nets[net] = ota.add(h.Signal(name=net))
    for name, (d, g, s, b) in MOS_NETS.items():
        p = dev[name]
        params = sky.Sky130MosParams(w=um(p["w_um"]), l=um(p["l_um"]), nf=int(p["nf"]))
        inst = MOS[p["model"]](params)(d=nets[d], g=nets[g], s=nets[s], b=nets[b])
        ota.add(inst, name=name)
    for name, (a, z, sub) in RES_NETS.items():
        params = sky.Sky130PrecResParams(l=um(dev[name]["l_um"]))
        ota.add(prim.PM_PREC_0p35(params)(p=nets[a], n=nets[z], b=nets[sub]), name=name)
    for name, (top, bottom) in CAP_NETS.items():
        params = sky.Sky130MimParams(w=um(dev[name]["w_um"]), l=um(dev[name]["l_um"]))
        ota.add(prim.MIM_M3(params)(p=nets[top], n=nets[bottom]), name=name)
    return ota


def main(argv):
    if len(argv) != 3:
        print("usage: python netlist/ota.py SIZING.json OUT.spice", file=sys.stderr)
        return 2
    try:
        sizing = load_sizing(argv[1])
    except SizingError as err:
        print(f"netlist: {err}", file=sys.stderr)
        return 1
    out = Path(argv[2])
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w") as f:
        h.netlist(build(sizing), f, fmt="spice")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
