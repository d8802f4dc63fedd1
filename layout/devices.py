"""Device drawing of the layout generators (architecture 5.6 and 12.5), written once for
every block's floorplan (layout/NAME.py).

Each device of the block's designs/NAME/topology.toml, sized by its sizing file, is drawn by
Magic's sky130 generators; each matched group (place.Group) as pieces of one generated cell.
Two Magic passes, run from the current folder (the project root):
  1. OUT/devices.tcl draws every device, and the piece cell of every matched group, once and
     saves the cells under OUT/devices/, so that the floorplan can read where each finger,
     gate contact, guard ring and resistor head lies (Device.read, place.Group.read);
  2. OUT/NAME.tcl draws the devices and pieces again with the same generators (same cells)
     where the floorplan placed them, paints the floorplan's shapes and labels (geom.Layout)
     and writes OUT/NAME.gds (top cell NAME) and OUT/NAME.mag (write_cell).
Every size comes from the sizing file, every net from the topology (bowgm.designs); no
script parses another.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
from bowgm.designs import DesignError, load_block, load_topology  # noqa: E402
from bowgm.sizing import SizingError, load_sizing  # noqa: E402  (one reader for both generators)

from geom import Placed, LayoutError, Rect, bbox, components, read_mag, um  # noqa: E402
from place import Group  # noqa: E402
from subcell import Subcell, same_cell  # noqa: E402

RCFILE = "sky130A/libs.tech/magic/sky130A.magicrc"   # under $PDK_ROOT

GENERATOR = {
    "sky130_fd_pr__nfet_01v8": "nmos",
    "sky130_fd_pr__nfet_01v8_lvt": "nmos",
    "sky130_fd_pr__pfet_01v8": "pmos",
    "sky130_fd_pr__pfet_01v8_lvt": "pmos",
    "sky130_fd_pr__res_xhigh_po_0p35": "res",
    "sky130_fd_pr__cap_mim_m3_1": "cap",
}
# the generator each topology kind may use
KINDS = {"mos": ("nmos", "pmos"), "res": ("res",), "cap": ("cap",)}


class Device(Placed):
    """One generated device: its generator parameters, and once drawn, its cell's shapes."""

    def __init__(self, name, spec, kind, nets):
        self.name, self.spec, self.kind, self.nets = name, spec, kind, nets
        self.params = {}
        self.cell = None
        self.ox = self.oy = 0

    def read(self, path):
        layers, props = read_mag(path)
        fb = list(map(int, props["FIXED_BBOX"].split()))
        self.fixed = Rect(*fb)
        drawn = [r for name, rs in layers.items() if name not in ("checkpaint", "pwell", "nwell") for r in rs]
        self.extent = bbox(drawn)
        self.nwell = bbox(layers["nwell"]) if "nwell" in layers else None
        m1 = components(layers.get("metal1", []) + layers.get("viali", []))

        def over(kinds):
            rs = [r for k in kinds for r in layers.get(k, [])]
            return sorted((c for c in m1 if any(c.touches(r) for r in rs)), key=lambda c: (c.cx, c.cy))

        if self.kind in ("nmos", "pmos"):
            self.strips = over(("ndiffc", "pdiffc"))
            self.gates = over(("polycont",))
            self.ring = over(("psubdiffcont", "nsubdiffcont"))
            if len(self.strips) != int(self.spec["nf"]) + 1:
                raise LayoutError(f"{self.name}: {len(self.strips)} finger contacts for nf = {self.spec['nf']}")
        elif self.kind == "res":
            self.heads = sorted(over(("xpolycontact",)), key=lambda c: c.cy)
            self.ring = over(("psubdiffcont",))
            if len(self.heads) != 2:
                raise LayoutError(f"{self.name}: {len(self.heads)} resistor heads")
        elif self.kind == "cap":
            self.plate = bbox(layers["metal3"] + layers.get("via3", []))
            self.capm = bbox(layers["mimcap"] + layers["mimcapcontact"])
            m4 = components(layers["metal4"] + layers["mimcapcontact"])
            self.top = [c for c in m4 if c.overlaps(self.capm)][0]
            # the generator's via3 row on the bottom plate, under its own met4 beside the top plate
            self.bottom = [c for c in m4 if not c.overlaps(self.capm)]



def make_devices(sizing, topo, ties, drawn=None):
    """A Device for every device of the sizing, in the sizing's order, with the nets of the
    topology (bowgm.designs.load_topology) and the generator's parameters. TIES: for each
    resistor, the side its guard ring's metal1 is tied on (Magic's viag* parameter), which the
    floorplan chooses; DRAWN: other generator parameters a floorplan chooses for a device
    ({name: {parameter: value}}), none of them a size."""
    devices = {}
    for name, spec in sizing["devices"].items():
        kind = GENERATOR.get(spec.get("model"))
        if kind is None:
            raise LayoutError(f"{name}: no generator for model {spec.get('model')}")
        if name not in topo["devices"]:
            raise LayoutError(f"sizing device {name} is not in {topo['path']}")
        tkind, nets = topo["devices"][name]
        if kind not in KINDS[tkind]:
            raise LayoutError(f"{name}: model {spec['model']} for a {tkind} of {topo['path']}")
        devices[name] = Device(name, spec, kind, dict(nets))
    if set(devices) != set(topo["devices"]):
        raise LayoutError(f"sizing devices {sorted(devices)} differ from {topo['path']}'s {sorted(topo['devices'])}")

    for d in devices.values():
        s = d.spec
        if d.kind in ("nmos", "pmos"):
            # w per finger, as Magic's generator takes it; the gate contacts face the
            # channel, the guard ring's metal1 faces the rail (nmos rows: rail below)
            up = d.kind == "nmos"
            if abs(s["w_finger_um"] * s["nf"] - s["w_um"]) > 1e-6:
                raise LayoutError(f"{d.name}: w_finger_um * nf differs from w_um")
            d.params = {"w": s["w_finger_um"], "l": s["l_um"], "nf": int(s["nf"]),
                        "topc": int(up), "botc": int(not up),
                        "viagb": 100 if up else 0, "viagt": 0 if up else 100}
        elif d.kind == "res":
            if d.name not in ties:
                raise LayoutError(f"{d.name}: the floorplan says on no side where its ring is tied")
            d.params = {"l": s["l_um"], "w": s["w_um"]}
            d.params.update({ties[d.name]: 100})
        else:
            d.params = {"w": s["w_um"], "l": s["l_um"]}
    for name, params in (drawn or {}).items():
        if name not in devices or set(params) & {"w", "l", "nf", "m"}:
            raise LayoutError(f"the floorplan's drawing parameters {params} for {name}: no such device, or a size")
        devices[name].params.update(params)
    return devices


def make_groups(devices, items):
    """The matched groups of the floorplan, each keyed by its tuple (name, members, rows of
    pieces) in the rows, in the order of ITEMS."""
    groups = {}
    for item in items:
        name, members, rows = item
        devs = [devices[n] for n in members]
        rail = devs[0].nets["b"]
        groups[item] = Group(name, devs, rows, rail)
    return groups


def in_groups(groups):
    return {d.name for g in groups.values() for d in g.members}


def gencell_tcl(d, model=None, params=None, name=None):
    model, params, name = model or d.spec["model"], params or d.params, name or d.name
    lines = [f"set p [sky130::{model}_defaults]"]
    for key, value in params.items():
        lines.append(f"dict set p {key} {value:g}" if isinstance(value, float) else f"dict set p {key} {value}")
    lines.append(f"magic::gencell sky130::{model} {name} {{*}}$p")
    return lines


def group_tcl(g, up, name):
    return gencell_tcl(None, g.members[0].spec["model"], g.params[up], name)


def tcl_file(title, lines):
    """A Magic script that leaves Magic with exit status 1 on any Tcl error."""
    body = "\n".join("    " + line for line in lines)
    return (f"# {title}\n# Run from the project root: magic -dnull -noconsole -rcfile "
            f"$PDK_ROOT/{RCFILE} SCRIPT\n"
            f"if {{[catch {{\n{body}\n}} problem]}} {{\n    puts stderr \"Error: $problem\"\n    exit 1\n}}\nquit -noprompt\n")


def run_magic(script, log):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise LayoutError("PDK_ROOT is not set")
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(Path(pdk) / RCFILE), script]
    with open(log, "w") as f:
        done = subprocess.run(cmd, stdin=subprocess.DEVNULL, stdout=f, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise LayoutError(f"magic {script} failed (exit status {done.returncode}); see {log}")


def draw_devices(devices, groups, out, cell):
    """Pass 1: draw each device outside the groups and each group's piece cells once, and
    read the cells."""
    if not devices and not groups:
        return   # a block of subcells alone (adc8): nothing to draw
    folder = out / "devices"
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.mag"):
        old.unlink()
    lines = ["drc off", "snap internal", f"load {cell}_devices", "box 0um 0um 0um 0um"]
    grouped = in_groups(groups)
    for d in devices.values():
        if d.name not in grouped:
            lines += gencell_tcl(d)
    for g in groups.values():
        for up in g.params:
            lines += group_tcl(g, up, g.cell_name(up))
    lines += [f"cd {folder.as_posix()}", "writeall force", f"cd {os.path.relpath('.', folder)}"]
    script = out / "devices.tcl"
    script.write_text(tcl_file(f"Pass 1 of layout/{cell}.py: every device once, so that its cell can be read", lines))
    run_magic(script.as_posix(), (out / "devices.log").as_posix())
    uses = re.findall(r"^use (\S+)\s+(\S+)", (folder / f"{cell}_devices.mag").read_text(), re.M)
    cells = {inst: cell for cell, inst in uses}
    for d in devices.values():
        if d.name in grouped:
            continue
        if d.name not in cells:
            raise LayoutError(f"Magic drew no cell for {d.name}; see {out / 'devices.log'}")
        d.cell = cells[d.name]
        d.read(folder / f"{d.cell}.mag")
    for g in groups.values():
        for up in g.params:
            if g.cell_name(up) not in cells:
                raise LayoutError(f"Magic drew no cell for {g.cell_name(up)}; see {out / 'devices.log'}")
        g.cell = {up: cells[g.cell_name(up)] for up in g.params}
        g.read({up: folder / f"{g.cell[up]}.mag" for up in g.params})


# ---------------------------------------------------------------- output


def write_cell(devices, groups, lay, out, cell, title):
    """Pass 2: OUT/CELL.tcl places every device and piece, paints LAY's shapes and labels, and
    has Magic write OUT/CELL.gds and OUT/CELL.mag; each cell must land where it was meant."""
    gds = out / f"{cell}.gds"
    lines = ["drc off", "snap internal", f"load {cell}"]
    grouped = in_groups(groups)
    # where each instance's cell origin must land, and in which cell: (x, y, cell)
    meant = {}
    # other blocks' layouts first, unrotated, from their own folders: the devices drawn after
    # them reuse a cell of theirs only where Magic's generator gives the same name, which it
    # gives for the same parameters
    for sub in lay.cells:
        lines += [f"addpath {sub.folder.as_posix()}", "box 0 0 0 0",
                  f"getcell {sub.cell} child 0 0 parent {um(sub.ox)} {um(sub.oy)}", f"identify {sub.inst}"]
        meant[sub.inst] = (sub.ox, sub.oy, sub.cell)
    for d in devices.values():
        if d.name in grouped:
            continue
        lines.append(f"box {um(d.ox + d.fixed.x1)} {um(d.oy + d.fixed.y1)} {um(d.ox + d.fixed.x1)} {um(d.oy + d.fixed.y1)}")
        lines += gencell_tcl(d)
        meant[d.name] = (d.ox, d.oy, d.cell)
    for g in groups.values():
        # a cell without a guard ring has no FIXED_BBOX: the box sets its bbox's lower left
        for name, up, x, y, ox, oy in g.instances():
            lines.append(f"box {um(x)} {um(y)} {um(x)} {um(y)}")
            lines += group_tcl(g, up, name)
            meant[name] = (ox, oy, g.cell[up])
    lines.append("select clear")
    for layer, r in lay.shapes:
        lines.append(f"box {um(r.x1)} {um(r.y1)} {um(r.x2)} {um(r.y2)}")
        lines.append(f"paint {layer}")
    # every port a label on drawn metal, made a port in the subcircuit's order, so that
    # Magic's lef write gives each its PIN (architecture 2.1 and 5.8)
    for index, (text, layer, r) in enumerate(lay.labels, start=1):
        lines.append(f"box {um(r.x1)} {um(r.y1)} {um(r.x2)} {um(r.y2)}")
        lines.append(f"label {text} c {layer}")
        lines.append(f"port make {index}")
    # an inner net named in this cell (adc8's ramp, which its benches probe): a label, no port
    for text, layer, r in lay.names:
        lines.append(f"box {um(r.x1)} {um(r.y1)} {um(r.x2)} {um(r.y2)}")
        lines.append(f"label {text} c {layer}")
    lines += ["select top cell", f"gds write {gds.as_posix()}", f"cd {out.as_posix()}"]
    if lay.cells:
        # the placed blocks stay their generators' files: written are this cell and the cells
        # it uses that are not theirs (nor used by theirs), and this cell's .mag names their
        # folders from OUT
        lines.append("set theirs {}")
        for sub in lay.cells:
            lines += [f"lappend theirs {sub.cell} {{*}}[cellname list children {sub.cell}]",
                      f"cellname filepath {sub.cell} {os.path.relpath(sub.folder, out)}"]
        lines += [f"set ours [list {cell}]",
                  f"foreach c [cellname list children {cell}] {{ if {{[lsearch -exact $theirs $c] < 0}} {{ lappend ours $c }} }}",
                  "writeall force {*}$ours"]
    else:
        lines.append("writeall force")
    lines.append(f"cd {os.path.relpath('.', out)}")
    script = out / f"{cell}.tcl"
    script.write_text(tcl_file(f"{title}: written by layout/{cell}.py", lines))
    for old in (gds, out / f"{cell}.mag"):
        if old.exists():
            old.unlink()
    run_magic(script.as_posix(), (out / f"{cell}.log").as_posix())
    if not gds.exists() or gds.stat().st_size == 0:
        raise LayoutError(f"Magic wrote no {gds}; see {out / f'{cell}.log'}")
    # the generators placed each cell where this script meant
    text = (out / f"{cell}.mag").read_text()
    placed = set(re.findall(r"^use \S+\s+(\S+)", text, re.M))
    if placed != set(meant):
        raise LayoutError(f"{cell}.mag holds {sorted(placed)}, not every device and piece; see {out / f'{cell}.log'}")
    for cell, inst, a, b, c, dd, e, f in re.findall(
            r"^use (\S+)\s+(\S+)[^\n]*\n(?:timestamp \S+\n)?transform (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)", text, re.M):
        m = meant.get(inst)
        if m is None or (int(c), int(f), cell) != m:
            raise LayoutError(f"{inst} landed at {c} {f} in {cell}, meant {m}")


def subcells(block, topo, out):
    """The instances of the topology ({instance: subcell.Subcell}), each the layout that its
    block's own generator left in OUT/../CELL/ (architecture 12.3); their cells are the
    block's subcells (block.toml)."""
    cells = {cell for cell, _ in topo["instances"].values()}
    if cells != set(block["subcells"]):
        raise LayoutError(f"{topo['path']} instantiates {sorted(cells)}, block.toml names the subcells {block['subcells']}")
    subs = {inst: Subcell(out.parent / cell, cell, inst, nets) for inst, (cell, nets) in topo["instances"].items()}
    # Magic holds one cell a name: a device cell that two subcells' generators both drew
    # (the same parameters give the same name) must be the same cell in both folders
    seen = {}
    for sub in subs.values():
        for name, path in sub.files.items():
            if name in seen and not same_cell(seen[name], path):
                raise LayoutError(f"cell {name} differs between {seen[name]} and {path}; Magic would read one for both")
            seen.setdefault(name, path)
    return subs


def main(argv, name, floorplan):
    """python3 layout/NAME.py SIZING.json OUTDIR: the devices of block NAME drawn and placed by
    FLOORPLAN (an object with title, groups, ties, drawn, check(devices) and build(devices, groups,
    ports) -> Layout; for a block with subcells build(devices, groups, ports, cells), which
    places the cells), written as OUTDIR/NAME.gds."""
    if len(argv) != 3:
        print(f"usage: python3 layout/{name}.py SIZING.json OUTDIR", file=sys.stderr)
        return 2
    try:
        sizing = load_sizing(argv[1])
        if sizing["cell"] != name:
            raise LayoutError(f"{argv[1]} sizes cell '{sizing['cell']}', not block '{name}'")
        block = load_block(name)
        out = Path(os.path.relpath(argv[2]))
        out.mkdir(parents=True, exist_ok=True)
        topo = load_topology(name, ports=block["ports"])
        devices = make_devices(sizing, topo, floorplan.ties, floorplan.drawn)
        floorplan.check(devices)
        groups = make_groups(devices, floorplan.groups)
        draw_devices(devices, groups, out, block["cell"])
        cells = subcells(block, topo, out)
        if cells:
            lay = floorplan.build(devices, groups, block["ports"], cells)
        else:
            lay = floorplan.build(devices, groups, block["ports"])
        write_cell(devices, groups, lay, out, block["cell"], floorplan.title)
    except (OSError, ValueError, KeyError, LayoutError, SizingError, DesignError) as err:
        print(f"layout: {err}", file=sys.stderr)
        return 1
    return 0
