"""Views of the OTA (architecture 5.8): the xschem symbol and the Verilog-A model.

    python -m bowgm views [OUTDIR]      (default build/views; run from the project root)

writes OUTDIR/ota.sym from the port list of build/ota/ota.spice, and OUTDIR/ota.va from the
figures of the extracted layout at tt, then compiles the model with openvaf into
OUTDIR/ota.osdi. The figures come from `signoff sim signoff/ota.toml BENCH --corner tt` (no
--schematic: the extracted netlist, as `signoff run` simulates it) for the loop, step, enable
and supply benches, and from benches/ota/model_swing.sp run on the extracted netlist that the loop
run used, with the corner header that bowgm.spice composes from signoff/ota.limits.toml.

The model's fit (Operational Amplifier, section III: two poles; section IV: slew rate):
- a0 from gain_db; the two poles fp1, fp2 in closed form from a0, the UGF and the phase margin
  (|A(j ugf)| = 1 and 180 - atan(ugf/fp1) - atan(ugf/fp2) = PM);
- the slew limits sr_rise_vus and sr_fall_vus start at the measured 20-80% slopes and are
  scaled by target/model in SLEW_PASSES runs of benches/ota/step.sp on the model, because the
  20-80% slope mixes slewing with linear settling in the model as in the transistors;
- the wake-up delay t_wake_us starts at settle_us less the slewing from 0 V to vcm and the
  linear settling to 1%, and is moved by target - model in WAKE_PASSES runs of
  benches/ota/enable.sp on the model;
- the output range from model_swing's vout_high_v and vout_low_v.
Each parameter is written to 4 significant digits, so that a rebuilt view equals the committed
one (signoff's [[rebuilt]]).

The model runs use the corner header less its `.include` lines (the kit's model files, which
the model does not use) and a subcircuit `ota` that instantiates the compiled model, so every
bench deck runs on the model unchanged.
"""
import math
import re
import shutil
import subprocess
from pathlib import Path

from bowgm import spice
from bowgm.compare import within_abs, within_db, within_rel
from bowgm.designs import load_block
from bowgm.sim import SimError, netlist, sim

# The project's root (bowgm runs from it and is never installed, so in a copy of the project
# this is the copy's root); decks, limits and the schematic are read from it.
ROOT = Path(__file__).resolve().parent.parent
CELL = "ota"
MODULE = "ota_va"
LIMITS = "signoff/ota.limits.toml"
CONFIG = "signoff/ota.toml"
SCHEMATIC = "build/ota/ota.spice"
CORNER = "tt"
SLEW_PASSES = 4
WAKE_PASSES = 4
# xschem knows the pin directions in, out and inout: supplies are inout, marked pintype=supply.
# The kinds are those of designs/ota/block.toml.
PIN_KINDS = {pin: kind for pin, (kind, _) in load_block(CELL, ROOT)["pins"].items()}

# Figures the model is fitted to, by bench (signoff sim at tt, extracted).
FIGURES = {
    "loop": ["gain_db", "ugf_mhz", "pm_deg"],
    "step": ["slew_rise_vus", "slew_fall_vus"],
    "enable": ["settle_us"],
    "supply": ["idd_ua", "ipd_na"],
}
SWING = ["vout_low_v", "vout_high_v"]
ENABLE_101 = ["von_v", "vpd_v", "settle_us", "final_v", "reached", "final_ok"]


class ViewError(Exception):
    """A view that cannot be made: the message names the input or the run."""


# ---- the port list and the symbol ----

def subckt_ports(path, name=CELL):
    """The ports of subcircuit NAME in a SPICE file, in order (continuation lines joined)."""
    text = Path(path).read_text()
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            ports = [w for w in words[2:] if "=" not in w and not w.lower().startswith("params:")]
            if not ports:
                raise ViewError(f"{path}: subcircuit {name} has no ports")
            return ports
    raise ViewError(f"{path}: no .subckt {name}")


def symbol(ports, source=SCHEMATIC, cell=CELL):
    """The xschem symbol of a block. A two-input block with enable (the OTA, the comparator):
    a triangle, inp (+) and inn (-) and en on the left, out on the right, vdd on top, vss
    below. Any other block (the integrator): a box, its inputs down the left side and its
    outputs down the right in port order, vdd on top, vss below. The pins are written in the
    subcircuit's port order, and the netlist format names them in that order too (type
    primitive: the subcircuit itself comes from the transistor netlist or the model, never
    from an empty expansion). The pins' kinds are the block's (designs/CELL/block.toml)."""
    kinds = PIN_KINDS if cell == CELL else {p: k for p, (k, _) in load_block(cell, ROOT)["pins"].items()}
    unknown = [p for p in ports if p not in kinds]
    missing = [p for p in kinds if p not in ports]
    if unknown or missing:
        raise ViewError(f"ports {' '.join(ports)}: unknown {unknown}, missing {missing} "
                        f"(the symbol knows {' '.join(kinds)})")
    # pin end points (x, y), the label's anchor and flip, xschem units, y downwards; the
    # body's end of each pin's line; the body's lines and where @symname and @name stand
    place = {"vdd": (0, -80, 4, -62, 0), "vss": (0, 80, 4, 52, 0), "inp": (-80, -20, -56, -28, 0),
             "inn": (-80, 20, -56, 12, 0), "out": (80, 0, 64, -14, 0), "en": (-80, 50, -56, 42, 0)}
    if set(ports) == set(place):
        body = {"vdd": (0, -30), "vss": (0, 30), "inp": (-60, -20), "inn": (-60, 20), "out": (60, 0),
                "en": (-60, 50)}
        outline = ["L 4 -60 -60 60 0 {}", "L 4 60 0 -60 60 {}", "L 4 -60 60 -60 -60 {}"]
        names = ["T {@symname} -50 -80 0 0 0.25 0.25 {}", "T {@name} 10 -40 0 0 0.2 0.2 {}"]
    else:
        place, body, outline, names = box(ports, kinds)
    pins = " ".join(f"@@{p}" for p in ports)
    lines = [
        "v {xschem version=3.4.7 file_version=1.2",
        f"* {cell}: generated by python -m bowgm views (bowgm/views.py) from the .subckt line of",
        f"* {source}; do not edit. Pins in the subcircuit's port order: {' '.join(ports)}.",
        "}",
        "G {}",
        "K {type=primitive",
        f'format="@name {pins} @symname"',
        'template="name=x1"',
        "}",
        "V {}",
        "S {}",
        "E {}",
    ] + outline
    for p in ports:
        x, y = place[p][:2]
        bx, by = body[p]
        lines.append(f"L 4 {x} {y} {bx} {by} {{}}")
    for p in ports:
        x, y = place[p][:2]
        kind = kinds[p]
        attrs = f"name={p} dir=inout pintype=supply" if kind == "supply" else f"name={p} dir={kind}"
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{{attrs}}}")
    for p in ports:
        tx, ty, flip = place[p][2], place[p][3], place[p][4]
        label = {"inp": "+ inp", "inn": "- inn"}.get(p, p)
        lines.append(f"T {{{label}}} {tx} {ty} 0 {flip} 0.2 0.2 {{}}")
    lines += names
    return "\n".join(lines) + "\n"


def box(ports, kinds):
    """The box symbol's pins (as symbol's place and body), outline and name texts: inputs on
    the left, outputs on the right, 30 apart from the top, the supplies vdd on top and vss
    below (no other supply has a side)."""
    left = [p for p in ports if kinds[p] == "in"]
    right = [p for p in ports if kinds[p] == "out"]
    supplies = [p for p in ports if kinds[p] == "supply"]
    if sorted(supplies) != ["vdd", "vss"]:
        raise ViewError(f"supplies {' '.join(supplies)}: the box symbol has vdd on top and vss below")
    half = 15 * max(len(left), len(right)) + 15
    place = {"vdd": (0, -half - 20, 4, -half + 2, 0), "vss": (0, half + 20, 4, half - 18, 0)}
    body = {"vdd": (0, -half), "vss": (0, half)}
    for side, pins in ((-1, left), (1, right)):
        for i, p in enumerate(pins):
            y = -half + 30 * (i + 1)
            # a label on the right side is mirrored, so that it ends at the body's edge
            place[p] = (80 * side, y, 56 * side, y - 8, 0 if side < 0 else 1)
            body[p] = (60 * side, y)
    outline = [f"P 4 5 -60 {-half} 60 {-half} 60 {half} -60 {half} -60 {-half} {{}}"]
    names = [f"T {{@symname}} -60 {-half - 30} 0 0 0.25 0.25 {{}}", f"T {{@name}} 10 {-half - 18} 0 0 0.2 0.2 {{}}"]
    return place, body, outline, names


def symbol_pins(text):
    """(name, dir, pintype) of each pin box of an xschem symbol, in file order."""
    pins = []
    for line in text.splitlines():
        m = re.match(r"^B 5 \S+ \S+ \S+ \S+ \{(.*)\}\s*$", line)
        if m:
            attrs = dict(a.split("=", 1) for a in m.group(1).split())
            pins.append((attrs.get("name"), attrs.get("dir"), attrs.get("pintype", "")))
    return pins


# ---- runs of the project's own: transistors and model ----

def corner_header(corner=CORNER, limits=LIMITS):
    lim = spice.load_limits(ROOT / limits)
    return spice.header(lim["kit"], spice.corner_of(lim, corner))


def params_header(corner=CORNER, limits=LIMITS):
    """The corner header less its .include lines: temperature and parameters, no kit models."""
    return "".join(line for line in corner_header(corner, limits).splitlines(True)
                   if not line.startswith(".include"))


def deck_body(deck):
    """A bench deck of the project less its title line."""
    return spice.deck_body(ROOT / deck)


def run_transistors(deck, cell_netlist, folder, names, corner=CORNER):
    """Run DECK on the transistor netlist CELL_NETLIST (copied into the run folder)."""
    lim = spice.load_limits(ROOT / LIMITS)
    return spice.run_deck(ROOT / deck, cell_netlist, folder, names, lim["kit"], spice.corner_of(lim, corner),
                          f"{Path(deck).stem} on the transistors")


def model_cell(params=None):
    """Load the compiled model (ota.osdi in the run folder) and wrap it as subcircuit ota."""
    card = " ".join(f"{k}={v}" for k, v in sorted((params or {}).items()))
    return (".control\npre_osdi ota.osdi\n.endc\n"
            f".subckt {CELL} vdd vss inp inn out en\n"
            f"nva vdd vss inp inn out en {MODULE}_tt\n"
            f".model {MODULE}_tt {MODULE} {card}\n"
            ".ends\n")


def run_model(deck, osdi, folder, names, params=None, corner=CORNER):
    """Run DECK on the compiled model OSDI, with PARAMS over the model's defaults."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(osdi, folder / "ota.osdi")
    head = params_header(corner) + model_cell(params)
    return spice.run(folder, f"{Path(deck).stem} on the model", head, deck_body(deck), names)["results"]


def compile_va(va, osdi):
    """openvaf VA -o OSDI; a failure names the file and gives openvaf's message."""
    osdi = Path(osdi)
    osdi.parent.mkdir(parents=True, exist_ok=True)
    try:
        done = subprocess.run(["openvaf", str(va), "-o", str(osdi)], capture_output=True, text=True)
    except FileNotFoundError:
        raise ViewError("openvaf is not on PATH") from None
    if done.returncode != 0 or not osdi.is_file():
        raise ViewError(f"openvaf {va} exited {done.returncode}: {(done.stdout + done.stderr)[-600:]}")
    return osdi


# ---- the figures and the fit ----

def figures_tt(runs="build/views/runs", root=ROOT):
    """The signed-off tt figures (extracted layout) and the output limits, and the extracted
    netlist they were simulated on (copied to RUNS/ota.extracted.spice)."""
    fig = {}
    for bench, names in FIGURES.items():
        try:
            got = sim(bench, CORNER, names, config=CONFIG, schematic=False, root=root)
        except SimError as err:
            raise ViewError(f"signoff sim {bench} --corner {CORNER}: {err}") from None
        fig.update({f"{bench}.{k}": v for k, v in got.items()})
        if bench == "loop":
            cell = extracted_copy(root, Path(runs) / "ota.extracted.spice")
    got = run_transistors("benches/ota/model_swing.sp", cell, Path(runs) / "swing_transistors", SWING)
    fig.update({f"swing.{k}": v for k, v in got.items()})
    return fig, cell


def extracted_copy(root, dest, bench="loop"):
    """Copy the netlist of the last `signoff sim BENCH` (without --schematic) to DEST, and
    refuse one that is not Magic's extraction."""
    src = netlist(bench, config=CONFIG, root=root, cell=CELL)
    if not src.is_file():
        raise ViewError(f"{src}: signoff sim {bench} left no netlist")
    head = src.read_text()[:200]
    if "extracted by Magic" not in head:
        raise ViewError(f"{src}: not an extracted netlist (first line: {head.splitlines()[0]!r})")
    dest = Path(dest)
    dest.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(src, dest)
    return dest


def two_poles(a0, ugf_hz, pm_deg):
    """fp1, fp2 of A(s) = a0/((1 + s/w1)(1 + s/w2)) with |A(j ugf)| = 1 and phase margin PM.
    With phi_i = atan(ugf/fp_i): phi1 + phi2 = 180 - PM and cos(phi1) cos(phi2) = 1/a0, so
    cos(phi1 - phi2) = 2/a0 - cos(phi1 + phi2)."""
    s = math.radians(180.0 - pm_deg)
    c = 2.0 / a0 - math.cos(s)
    if not (0 < s < math.pi) or not (-1.0 <= c <= 1.0):
        raise ViewError(f"no two-pole model with a0 = {a0:.4g}, PM = {pm_deg:.4g} deg")
    d = math.acos(c)
    phi1, phi2 = (s + d) / 2, (s - d) / 2
    if not (0 < phi2 <= phi1 < math.pi / 2):
        raise ViewError(f"no two-pole model with a0 = {a0:.4g}, PM = {pm_deg:.4g} deg")
    return ugf_hz / math.tan(phi1), ugf_hz / math.tan(phi2)


def sig4(x):
    """x to 4 significant digits, as written in the view."""
    return float(f"{x:.4g}")


def fit(fig, vdd, vcm, work):
    """The model's parameters from the figures (see the module's docstring)."""
    a0 = 10 ** (fig["loop.gain_db"] / 20)
    ugf_hz = fig["loop.ugf_mhz"] * 1e6
    fp1, fp2 = two_poles(a0, ugf_hz, fig["loop.pm_deg"])
    p = {
        "a0_vv": a0, "fp1_hz": fp1, "fp2_hz": fp2,
        "sr_rise_vus": fig["step.slew_rise_vus"], "sr_fall_vus": fig["step.slew_fall_vus"],
        "vout_high_drop_v": vdd - fig["swing.vout_high_v"], "vout_low_v": fig["swing.vout_low_v"],
        "idd_ua": fig["supply.idd_ua"], "ipd_na": fig["supply.ipd_na"],
    }
    slew_us = vcm / p["sr_rise_vus"]
    linear_us = math.log(100) / (2 * math.pi * ugf_hz) * 1e6
    p["t_wake_us"] = max(fig["enable.settle_us"] - slew_us - linear_us, 0.1 * fig["enable.settle_us"])
    work = Path(work)
    osdi = compile_va_text(verilog_a(p, fig), work / "fit")  # P's start values as defaults
    for i in range(SLEW_PASSES):
        got = run_model("benches/ota/step.sp", osdi, work / f"fit_step{i}", ["slew_rise_vus", "slew_fall_vus"],
                        card(p))
        p["sr_rise_vus"] *= fig["step.slew_rise_vus"] / got["slew_rise_vus"]
        p["sr_fall_vus"] *= fig["step.slew_fall_vus"] / got["slew_fall_vus"]
    for i in range(WAKE_PASSES):
        got = run_model("benches/ota/enable.sp", osdi, work / f"fit_enable{i}", ["settle_us"], card(p))
        p["t_wake_us"] = max(p["t_wake_us"] + fig["enable.settle_us"] - got["settle_us"], 0.01)
    return {k: sig4(v) for k, v in p.items()}


def card(p):
    return {k: f"{v:.6g}" for k, v in p.items()}


def compile_va_text(text, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ota.va").write_text(text)
    return compile_va(folder / "ota.va", folder / "ota.osdi")


# ---- the Verilog-A text ----

def verilog_a(p, fig):
    """The model's source, with P's values as parameter defaults and FIG's figures in its
    header."""
    figs = "\n".join(f"//   {k} = {fig[k]:.6g}" for k in sorted(fig))

    def par(name, unit, what, low="(0"):
        return f"  parameter real {name} = {p[name]:.4g} from {low}:inf);  // {unit}: {what}"

    return f"""// {CELL}: Verilog-A model of the two-stage Miller OTA with enable and power-down
// Generated by python -m bowgm views (bowgm/views.py); do not edit. Parameters fitted to the
// signed-off tt figures of the extracted layout, `signoff sim {CONFIG} BENCH --corner tt`,
// and to benches/ota/model_swing.sp on the same netlist at tt:
{figs}
// Ports in the subcircuit's order (architecture 2.1). In ngspice: pre_osdi ota.osdi, then
// N1 vdd vss inp inn out en {MODULE}_tt with .model {MODULE}_tt {MODULE}.
//
// Structure (Operational Amplifier, section III: two poles; section IV: slew rate):
// - n1: the first stage, a transconductance a0/R1 into R1 || C1 (dominant pole fp1), its
//   current limited to +-sr*C1 by a tanh, so the output slews at sr_rise_vus and sr_fall_vus;
//   n1 rests at mid-supply when the inputs are equal;
// - n2: the second pole fp2, an RC follower of n1 (fp2 stands for the second stage and the
//   nulling zero together: it gives the phase margin at the UGF that the transistors give);
// - out: n2 limited softly to [vss + vout_low_v, vdd - vout_high_drop_v], driven through
//   rout (10 ohm: its pole with 2 pF is at 8 GHz); n1 is held 50 mV beyond the same range so
//   that it does not wind up while the output rests on a limit;
// - en: active high at half the supply (architecture 2.1); a wake state wk follows en with a
//   time constant t_wake/ln 2 upwards (the bias start-up: wk crosses 0.5 at t_wake) and a
//   hundred times faster downwards. While en is low out is pulled to vss through rpd and n1
//   to vss, the state of architecture 2.3, so the wake-up slews from 0 V;
// - vdd draws idd_ua enabled and ipd_na powered down (constant, from the supply bench);
// - inp and inn see cin to vss: the loop bench's current injection needs a path into inn.
// The fit holds at the specification's load, 2 pF; the model's slew does not follow the load.
`include "constants.vams"
`include "disciplines.vams"

module {MODULE}(vdd, vss, inp, inn, out, en);
  inout vdd, vss, inp, inn, out, en;
  electrical vdd, vss, inp, inn, out, en;
  electrical n1, n2, wk;

{par("a0_vv", "V/V", "DC gain, from gain_db")}
{par("fp1_hz", "Hz", "dominant pole")}
{par("fp2_hz", "Hz", "second pole")}
{par("sr_rise_vus", "V/us", "slew limit, rising")}
{par("sr_fall_vus", "V/us", "slew limit, falling")}
{par("vout_high_drop_v", "V", "output high limit below vdd", "[0")}
{par("vout_low_v", "V", "output low limit above vss", "[0")}
{par("t_wake_us", "us", "wake-up delay after en rises")}
{par("idd_ua", "uA", "supply current, enabled")}
{par("ipd_na", "nA", "supply current, powered down", "[0")}
  parameter real rout_ohm = 10 from (0:inf);     // ohm: output resistance, enabled
  parameter real rpd_ohm = 10e3 from (0:inf);    // ohm: power-down pull of out to vss
  parameter real cin_pf = 0.1 from [0:inf);      // pF: each input to vss

  real r1, c1, r2, c2, gm1, isr_p, isr_n, vid, i1, vsup, vmid, hi, lo, k, en_hi, tau_w, g, x, vt;

  analog function real softplus;  // ln(1 + e^y), without overflow
    input y;
    real y;
    begin
      if (y > 30) softplus = y;
      else softplus = ln(1 + exp(y));
    end
  endfunction

  analog begin
    r1 = 1e6;
    c1 = 1 / (2 * `M_PI * fp1_hz * r1);
    r2 = 1e3;
    c2 = 1 / (2 * `M_PI * fp2_hz * r2);
    gm1 = a0_vv / r1;
    isr_p = sr_rise_vus * 1e6 * c1;
    isr_n = sr_fall_vus * 1e6 * c1;
    k = 5e-3;  // knee of the soft limits, V
    vsup = V(vdd, vss);
    vmid = vsup / 2;
    hi = vsup - vout_high_drop_v;
    lo = vout_low_v;

    // enable and wake state
    en_hi = 0.5 * (1 + tanh((V(en, vss) - vmid) / 0.02));
    tau_w = t_wake_us * 1e-6 / ln(2.0);
    I(wk, vss) <+ ddt(1e-6 * tau_w * V(wk, vss));
    if (en_hi > 0.5)
      I(wk, vss) <+ 1e-6 * (V(wk, vss) - en_hi);
    else
      I(wk, vss) <+ 1e-4 * (V(wk, vss) - en_hi);
    g = 0.5 * (1 + tanh((V(wk, vss) - 0.5) / 0.01));

    // first stage: slew-limited transconductance into the dominant pole
    vid = V(inp, inn);
    if (vid >= 0)
      i1 = isr_p * tanh(gm1 * vid / isr_p);
    else
      i1 = isr_n * tanh(gm1 * vid / isr_n);
    x = V(n1, vss);
    I(n1, vss) <+ ddt(c1 * x);
    I(n1, vss) <+ g * ((x - vmid) / r1 - i1) + (1 - g) * 1e-3 * x;
    I(n1, vss) <+ 0.1 * k * (softplus((x - hi - 0.05) / k) - softplus((lo - 0.05 - x) / k));

    // second pole
    I(n2, vss) <+ ddt(c2 * V(n2, vss)) + V(n2, n1) / r2;

    // output: soft limits, then the drive; the power-down pull
    x = V(n2, vss);
    vt = x - k * softplus((x - hi) / k) + k * softplus((lo - x) / k);
    I(out, vss) <+ g * (V(out, vss) - vt) / rout_ohm + (1 - g) * V(out, vss) / rpd_ohm;

    I(inp, vss) <+ ddt(cin_pf * 1e-12 * V(inp, vss));
    I(inn, vss) <+ ddt(cin_pf * 1e-12 * V(inn, vss));
    I(vdd, vss) <+ g * idd_ua * 1e-6 + (1 - g) * ipd_na * 1e-9;
  end
endmodule
"""


# ---- the comparison (architecture 5.8, design review R2-2) ----

# bench deck: the figures compared
COMPARED = {
    "benches/ota/loop.sp": ["gain_db", "ugf_mhz", "pm_deg"],
    "benches/ota/step.sp": ["slew_rise_vus", "slew_fall_vus"],
    "benches/ota/model_enable.sp": ENABLE_101,
    "benches/ota/model_swing.sp": SWING,
}
# (figure, kind, tolerance): dB apart, relative, or absolute in the figure's unit
TOLERANCES = [
    ("loop.gain_db", "db", 1.0),
    ("loop.ugf_mhz", "rel", 0.10),
    ("loop.pm_deg", "abs", 5.0),
    ("step.slew_rise_vus", "rel", 0.10),
    ("step.slew_fall_vus", "rel", 0.10),
    ("model_enable.vpd_v", "abs", 0.050),
    ("model_enable.settle_us", "rel", 0.25),
    ("model_swing.vout_high_v", "abs", 0.050),
    ("model_swing.vout_low_v", "abs", 0.050),
]


def run_benches(runner, folder):
    """Every compared deck through RUNNER(deck, folder, names): {stem.name: value}."""
    out = {}
    for deck, names in COMPARED.items():
        stem = Path(deck).stem
        got = runner(deck, Path(folder) / stem, names)
        out.update({f"{stem}.{k}": v for k, v in got.items()})
    return out


def compare(model, transistors):
    """(ok, text) for each compared figure, the model's first."""
    out = []
    for name, kind, tol in TOLERANCES:
        what = f"{name} model against transistors"
        if kind == "db":
            out.append(within_db(model[name], transistors[name], tol, what))
        elif kind == "rel":
            out.append(within_rel(model[name], transistors[name], tol, what))
        else:
            out.append(within_abs(model[name], transistors[name], tol, what))
    return out


# ---- python -m bowgm views ----

def main(outdir="build/views"):
    out = Path(outdir)
    out.mkdir(parents=True, exist_ok=True)
    for name in ("ota.sym", "ota.va", "ota.osdi"):  # nothing stale stays if a step fails
        (out / name).unlink(missing_ok=True)
    shutil.rmtree(out / "runs", ignore_errors=True)
    ports = subckt_ports(ROOT / SCHEMATIC)
    (out / "ota.sym").write_text(symbol(ports))
    corner = spice.corner_of(spice.load_limits(ROOT / LIMITS), CORNER)
    fig, _ = figures_tt(out / "runs")
    params = fit(fig, corner["vdd"], corner["params"]["vcm"], out / "runs")
    (out / "ota.va").write_text(verilog_a(params, fig))
    compile_va(out / "ota.va", out / "ota.osdi")
    for k in sorted(fig):
        print(f"views: {k} = {fig[k]:.6g}")
    for k in sorted(params):
        print(f"views: {k} = {params[k]:.4g}")
    print(f"views: {out}/ota.sym ({len(ports)} pins), {out}/ota.va and {out}/ota.osdi written")
    return 0
