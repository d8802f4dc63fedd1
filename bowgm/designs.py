"""The files of a block under designs/NAME/ (architecture 12.5), read once for every tool.

    designs/NAME/block.toml      cell, pins in port order with their kinds, the signoff
                                 configuration, the proof's figures and tolerances, the input
                                 pair's labels for the layout check, the subcells
    designs/NAME/topology.toml   devices and instances with their nets (the schematic generator
                                 netlist/build.py and the layout read it; no script parses another)
    designs/NAME/spec.toml       the sizer's margins, choices and search lists (bowgm.size)
    designs/NAME/NAME.sizing.json  written by `python -m bowgm size NAME` (bowgm.sizing reads it)

Only the standard library (and bowgm.spice's TOML reader): the schematic generator imports
this from its own venv. A missing
or garbled file, a missing key, a net or kind that is not known names the file and the key.
"""
from pathlib import Path

from bowgm.spice import read_toml

ROOT = Path(__file__).resolve().parent.parent
DESIGNS = "designs"
# Device kinds of topology.toml: the terminal names of each, in the order of the subcircuit's
# card (MOS: drain, gate, source, bulk; xhigh_po resistor: first end, second end, substrate;
# MIM: top plate, the first terminal, and bottom plate).
TERMINALS = {"mos": ("d", "g", "s", "b"), "res": ("a", "z", "b"), "cap": ("top", "bottom")}
PIN_KINDS = ("supply", "in", "out")
PROOF_KINDS = ("db", "deg", "rel")


class DesignError(Exception):
    """A block's file that can't serve: the message names the file and the key."""


def folder(name, root=ROOT):
    return Path(root) / DESIGNS / name


def names(root=ROOT):
    """The blocks with a designs/NAME/block.toml, in name order."""
    return sorted(p.parent.name for p in (Path(root) / DESIGNS).glob("*/block.toml"))


def spec_paths(root=ROOT):
    """Every block's spec file, designs/NAME/spec.toml, relative to root, in name order."""
    return [p.relative_to(root).as_posix() for p in sorted((Path(root) / DESIGNS).glob("*/spec.toml"))]


def _text(path, where, value):
    if not isinstance(value, str) or not value:
        raise DesignError(f"{path}: '{where}' must be a name, not {value!r}")
    return value


def load_block(name, root=ROOT):
    """designs/NAME/block.toml, checked: a dict with cell, title, config, ports (names in
    port order), pins ({name: (kind, use)}), pair ({device: label}), proof ({figure: (bench,
    simulated name, predicted name, kind, tolerance)}, in file order), subcells and datasheet
    (the [datasheet] table as written: bowgm.datasheet checks it)."""
    path = folder(name, root) / "block.toml"
    data = read_toml(path, DesignError)
    known = {"cell", "title", "config", "pins", "pair", "proof", "subcells", "datasheet"}
    for key in data:
        if key not in known:
            raise DesignError(f"{path}: unknown key '{key}'")
    for key in ("cell", "title", "config", "pins"):
        if key not in data:
            raise DesignError(f"{path}: missing key '{key}'")
    cell = _text(path, "cell", data["cell"])
    if cell != name:
        raise DesignError(f"{path}: cell '{cell}' is not the folder's name '{name}'")
    pins = {}
    if not isinstance(data["pins"], list) or not data["pins"]:
        raise DesignError(f"{path}: 'pins' must be a list of {{name, kind, use}} in port order")
    for i, pin in enumerate(data["pins"]):
        if not isinstance(pin, dict) or set(pin) != {"name", "kind", "use"}:
            raise DesignError(f"{path}: pins[{i}] must hold exactly name, kind and use")
        pname = _text(path, f"pins[{i}].name", pin["name"])
        if pin["kind"] not in PIN_KINDS:
            raise DesignError(f"{path}: pins[{i}].kind {pin['kind']!r} is not one of {', '.join(PIN_KINDS)}")
        if pname in pins:
            raise DesignError(f"{path}: pin '{pname}' listed twice")
        pins[pname] = (pin["kind"], _text(path, f"pins[{i}].use", pin["use"]))
    pair = data.get("pair", {})
    if not isinstance(pair, dict) or any(label not in pins for label in pair.values()):
        raise DesignError(f"{path}: 'pair' must map each device of the input pair to one of its pins")
    proof = {}
    for fig, entry in data.get("proof", {}).items():
        where = f"proof.{fig}"
        if not isinstance(entry, dict) or not ({"bench", "simulated", "predicted", "kind", "tolerance"} <= set(entry)
                                               <= {"bench", "simulated", "predicted", "kind", "tolerance", "nth",
                                                   "netlist"}):
            raise DesignError(f"{path}: '{where}' must hold bench, simulated, predicted, kind and tolerance (and "
                              f"nth where the bench prints the figure more than once)")
        nth = entry.get("nth", 1)
        if isinstance(nth, bool) or not isinstance(nth, int) or nth < 1:
            raise DesignError(f"{path}: '{where}.nth' {nth!r} is not a whole number from 1")
        if entry["kind"] not in PROOF_KINDS:
            raise DesignError(f"{path}: '{where}.kind' {entry['kind']!r} is not one of {', '.join(PROOF_KINDS)}")
        tol = entry["tolerance"]
        if isinstance(tol, bool) or not isinstance(tol, (int, float)) or not tol > 0:
            raise DesignError(f"{path}: '{where}.tolerance' {tol!r} is not a positive number")
        # the n-th value the bench prints under the name: "NAME[n]" where the block names n
        simulated = _text(path, f"{where}.simulated", entry["simulated"]) + (f"[{nth}]" if "nth" in entry else "")
        netlist = entry.get("netlist", "schematic")
        if netlist not in ("schematic", "layout"):
            raise DesignError(f"{path}: '{where}.netlist' {netlist!r} is neither schematic nor layout")
        # a figure on the extracted layout: its bench as "BENCH@layout"
        bench = _text(path, f"{where}.bench", entry["bench"]) + ("@layout" if netlist == "layout" else "")
        proof[fig] = (bench, simulated,
                      _text(path, f"{where}.predicted", entry["predicted"]), entry["kind"], float(tol))
    subcells = data.get("subcells", [])
    if not isinstance(subcells, list) or not all(isinstance(s, str) for s in subcells):
        raise DesignError(f"{path}: 'subcells' must be a list of block names")
    return {"name": name, "cell": cell, "title": _text(path, "title", data["title"]),
            "config": _text(path, "config", data["config"]), "ports": list(pins), "pins": pins,
            "pair": dict(pair), "proof": proof, "subcells": list(subcells),
            "datasheet": data.get("datasheet"), "path": path}


def load_topology(name, root=ROOT, ports=None):
    """designs/NAME/topology.toml: {"devices": {device: (kind, {terminal: net})}, "instances":
    {instance: (cell, {port: net})}}, each in file order (the netlist's order). PORTS (the
    block's, from block.toml, when given) must each be on some device or instance."""
    path = folder(name, root) / "topology.toml"
    data = read_toml(path, DesignError)
    for key in data:
        if key not in (*TERMINALS, "instance"):
            raise DesignError(f"{path}: unknown section '{key}'")
    devices = {}
    for kind, terms in TERMINALS.items():
        section = data.get(kind, {})
        if not isinstance(section, dict):
            raise DesignError(f"{path}: [{kind}] must be a table of devices")
        for dev, nets in section.items():
            if not isinstance(nets, dict) or set(nets) != set(terms):
                raise DesignError(f"{path}: {kind}.{dev} must give exactly the nets {', '.join(terms)}")
            if dev in devices:
                raise DesignError(f"{path}: device '{dev}' listed twice")
            devices[dev] = (kind, {t: _text(path, f"{kind}.{dev}.{t}", nets[t]) for t in terms})
    instances = {}
    for inst, entry in data.get("instance", {}).items():
        if not isinstance(entry, dict) or set(entry) != {"cell", "nets"} or not isinstance(entry["nets"], dict):
            raise DesignError(f"{path}: instance.{inst} must hold exactly cell and nets (a table port = net)")
        if inst in devices:
            raise DesignError(f"{path}: instance '{inst}' has a device's name")
        instances[inst] = (_text(path, f"instance.{inst}.cell", entry["cell"]),
                           {p: _text(path, f"instance.{inst}.nets.{p}", n) for p, n in entry["nets"].items()})
    if not devices and not instances:
        raise DesignError(f"{path}: no device and no instance")
    if ports is not None:
        used = {n for _, nets in devices.values() for n in nets.values()}
        used |= {n for _, nets in instances.values() for n in nets.values()}
        loose = [p for p in ports if p not in used]
        if loose:
            raise DesignError(f"{path}: port '{loose[0]}' is on no device or instance")
    return {"devices": devices, "instances": instances, "path": path}


def nets_of(topo, kind):
    """{device: (net, ...)} of one kind, in the terminal order of TERMINALS."""
    return {d: tuple(nets[t] for t in TERMINALS[kind]) for d, (k, nets) in topo["devices"].items() if k == kind}
