"""make study-integrator: the integrator's OTA at the ramp's start, and the slope at ff, 1.98 V,
125 C (doc/reports/study-integrator.md). Judged against nothing.

    python -m bowgm study-integrator      (run from the project root)

The ramp starts at vstart = 0.68 V, the lowest input common mode that the OTA meets in use
(architecture 12.5); the OTA's specification judges it at vcm = 0.9 V. At each corner of the
integrator's specification (tt, ss_hot, ff_cold), on the integrator's schematic (it holds the
ota subcircuit; device readouts need the schematic's names):
- benches/integrator/headroom.sp: the integrator in reset, an operating point; the tail
  device M7's Vds, Vdsat and headroom Vds - Vdsat (Operational Amplifier, section II), at
  vstart and, for context, at the OTA's vcm;
- benches/integrator/ota_gain.sp: the OTA as a follower with its inputs at vstart (and at the
  OTA's vcm), the open-loop gain at 1 Hz by double injection (Operational Amplifier, section III).
And benches/integrator/ramp.sp with its post script ramp_fit.py at ff, vdd 1.98 V, 125 C, once
with R and C low (as the specification's ff corner pairs them) and once nominal, beside the
specification's ff_cold (-40 C, R and C low) on the same netlist: the temperature's part apart
from the passives'.

Each run has its own folder under build/study-integrator/ with a one-thread .spiceinit, the
corner header of bowgm/spice.py and the specification's operating conditions. Two second
computations hold that header to signoff's composition, and the study fails, writing no report,
where either differs: the follower's gain at the OTA's vcm at tt against the OTA's loop bench
(`signoff sim signoff/ota.toml loop --schematic --corner tt`, within GAIN_DB), and the slope at
ff, 1.98 V, 125 C with R and C low against `signoff sim signoff/integrator.toml ramp --schematic
--corner ff_cold --at temp=125 --samples 0` (within SLOPE_REL). The limits printed beside the
figures are for context only: no verdict.
"""
import shutil
import subprocess
import sys
from pathlib import Path

from bowgm import spice, stamp
from bowgm.compare import within_db, within_rel
from bowgm.sim import SimError, outcome, parse_results, read_values, require, sim, split_where

LIMITS = "signoff/integrator.limits.toml"
OTA_LIMITS = "signoff/ota.limits.toml"
CONFIG = "signoff/integrator.toml"
OTA_CONFIG = "signoff/ota.toml"
NETLIST = Path("build/integrator/integrator.spice")
RUNS = Path("build/study-integrator")
REPORT = "doc/reports/study-integrator.md"
COMMAND = "make study-integrator"
CORNERS = ("tt", "ss_hot", "ff_cold")
HEADROOM = ("vtail_v", "vds7_v", "vdsat7_v", "headroom7_mv", "id7_ua", "vout_v")
GAIN = ("vout_v", "gain_db")
RAMP = ("slope_vus", "nonlin_mv", "start_mv", "offset_mv")
# ff, 1.98 V, 125 C: the signoff corner whose process and supply it shares, and its two passives
HOT_FROM, HOT_TEMP = "ff_cold", 125.0
HOT_PASSIVES = (("low", "low"), (None, None))
GAIN_DB = 0.05
SLOPE_REL = 0.001


class StudyError(Exception):
    """A study that cannot run: the message names the input or the run."""


def shared_params(limits, where):
    """The operating conditions that every corner of LIMITS shares (vstart, cload, ...)."""
    seen = [c.get("params") for c in limits["corner"]]
    if not seen or any(p is None for p in seen) or any(p != seen[0] for p in seen):
        raise StudyError(f"{where}: the corners' params are missing or differ")
    return dict(seen[0])


def hot_corners(limits):
    """HOT_FROM itself, then ff, 1.98 V, 125 C: HOT_FROM's process and supply at HOT_TEMP, with
    each of HOT_PASSIVES."""
    base = spice.corner_of(limits, HOT_FROM)
    out = [base]
    for res, cap in HOT_PASSIVES:
        c = {"name": f"{base['process']}_{base['vdd']:g}V_{HOT_TEMP:g}C_rc_{res or 'nom'}",
             "process": base["process"], "vdd": base["vdd"], "temp": HOT_TEMP, "params": dict(base["params"])}
        if res:
            c["res"], c["cap"] = res, cap
        out.append(c)
    return out


def at_vcm(corner, vcm):
    """CORNER with its vstart (the deck's input common mode) moved to VCM."""
    return dict(corner, name=f"{corner['name']}_vcm_{vcm:g}", params=dict(corner["params"], vstart=vcm))


def run_one(kit, corner, deck, names, folder, netlist, post=None):
    """One deck at CORNER on NETLIST in FOLDER: its figures NAMES (from the log and the post
    script's output, which goes to post.log). A run without one of them, an unparsed result
    line, and a post script that fails, fail naming the folder."""
    head = spice.header(kit, corner)
    got = spice.run(folder, f"{Path(deck).stem} at {corner['name']} (study)", head,
                    f".include {Path(netlist).resolve()}\n" + spice.deck_body(deck), () if post else names)
    if not post:
        return got["results"]
    return post_figures(post, Path(folder), names)


def post_figures(post, folder, names):
    """The figures NAMES that the post script POST prints for the run in FOLDER."""
    done = subprocess.run([sys.executable, post, str(folder)], capture_output=True, text=True)
    (folder / "post.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise StudyError(f"{post} on {folder} exited {done.returncode}: {(done.stdout + done.stderr).strip()[-300:]}")
    try:
        return require(parse_results(done.stdout, str(folder / "post.log")), list(names), str(folder / "post.log"))
    except SimError as err:
        raise StudyError(str(err)) from None


def pick(found, row, corner, at, where):
    """The one figure of ROW at CORNER with the conditions AT ({name: value}) among FOUND
    (read_values' list). None or two fail naming the row and the condition."""
    got = []
    for r in found:
        if r["row"] != row:
            continue
        c, cond = split_where(r["where"])
        if c == corner and set(cond) == set(at) and all(abs(cond[k] - v) <= 1e-9 * abs(v) for k, v in at.items()):
            got.append(r["value"])
    if len(got) != 1:
        text = " ".join(f"{k}={v:g}" for k, v in at.items())
        raise StudyError(f"{where}: {len(got)} figures of {row} at {corner} {text}, not one")
    return got[0]


def signoff_hot_slope():
    """signoff's slope at HOT_FROM with temp = HOT_TEMP on the schematic, no samples."""
    cmd = ["signoff", "sim", CONFIG, "ramp", "--corner", HOT_FROM, "--schematic", "--samples", "0",
           "--at", f"temp={HOT_TEMP:g}"]
    values = Path("build/signoff") / f"{Path(CONFIG).stem}.sim.ramp" / "spec" / "values.csv"
    values.unlink(missing_ok=True)
    try:
        done = subprocess.run(cmd, capture_output=True, text=True)
    except FileNotFoundError:
        raise StudyError("signoff is not on PATH") from None
    try:
        outcome(done.returncode, done.stdout + done.stderr, " ".join(cmd))
        return pick(read_values(values), "ramp_slope", HOT_FROM, {"temp": HOT_TEMP}, values), " ".join(cmd)
    except SimError as err:
        raise StudyError(str(err)) from None


def signoff_tt_gain():
    cmd = f"signoff sim {OTA_CONFIG} loop --schematic --corner tt"
    try:
        return sim("loop", "tt", ["gain_db"], config=OTA_CONFIG, schematic=True)["gain_db"], cmd
    except SimError as err:
        raise StudyError(f"{cmd}: {err}") from None


def checks(own_gain, their_gain, own_slope, their_slope):
    """(ok, text) of the two second computations of the header."""
    return [within_db(own_gain, their_gain, GAIN_DB, "gain_db of the follower at the OTA's vcm at tt, "
                      "own header against signoff's loop bench"),
            within_rel(own_slope, their_slope, SLOPE_REL, "slope_vus at ff, 1.98 V, 125 C, R and C low, own "
                       "header against signoff's ramp bench")]


def limit_text(limits, row):
    spec = next((s for s in limits["spec"] if s["name"] == row), None)
    if spec is None:
        raise StudyError(f"no row {row} in the limits")
    parts = [f"{word} {spec[side]:g}" for side, word in (("min", ">="), ("max", "<=")) if side in spec]
    return f"{row} {' and '.join(parts)} {spec['unit']}"


def report(limits, ota_limits, figures, hot, cross, made, commands):
    """The report's text. FIGURES: {corner: {"headroom": {...}, "headroom_vcm": {...}, "gain":
    {...}, "gain_vcm": {...}}} at each of CORNERS; HOT: [(corner, {ramp figures})]; CROSS the
    checks; COMMANDS the two signoff commands. A corner or figure missing fails naming it."""
    p = shared_params(limits, LIMITS)
    vcm = shared_params(ota_limits, OTA_LIMITS)["vcm"]
    for c in CORNERS:
        for part, names in (("headroom", HEADROOM), ("headroom_vcm", HEADROOM), ("gain", GAIN), ("gain_vcm", GAIN)):
            for n in names:
                if n not in figures.get(c, {}).get(part, {}):
                    raise StudyError(f"no figure {n} of {part} at {c}")
    by = {c["name"]: c for c in limits["corner"]}
    out = ["<!-- generated by make study-integrator (python -m bowgm study-integrator); do not edit -->",
           "# Integrator study: the OTA at the ramp's start, and the slope at ff, 1.98 V, 125 C", "",
           f"The ramp starts at vstart = {p['vstart']:g} V, the lowest input common mode that the OTA meets in use; "
           f"the OTA's specification judges it at vcm = {vcm:g} V. These runs judge nothing: the limits beside "
           "the figures are for context, and no verdict is given.", "", made, "",
           f"Netlist: the integrator's schematic ({NETLIST}, which holds the ota subcircuit; the device readouts "
           "need its names), with the corner header of bowgm/spice.py and the specification's operating "
           f"conditions (cload {p['cload'] * 1e15:g} fF). A run folder a run under {RUNS}/, one thread each.", "",
           "| corner | process | vdd (V) | temp (C) | res | cap |", "|---|---|---|---|---|---|"]
    for c in [by[n] for n in CORNERS] + [h for h, _ in hot if h["name"] not in CORNERS]:
        out.append(f"| {c['name']} | {c['process']} | {c['vdd']:g} | {c['temp']:g} | {c.get('res', 'nom')} | "
                   f"{c.get('cap', 'nom')} |")
    out += ["", f"## The OTA at vstart = {p['vstart']:g} V", "",
            "Tail headroom: the integrator in reset (rst and en high, out = x = vstart), an operating point "
            "(benches/integrator/headroom.sp); M7 is the OTA's tail sink, its drain the tail node. Vdsat is the "
            "model's (BSIM4's vdsat). Gain: the OTA as a follower with inp at the common mode, the loop gain at "
            "1 Hz by double injection (benches/integrator/ota_gain.sp), its output at the common mode.", "",
            "| figure | " + " | ".join(CORNERS) + " | for context |", "|---|" + "---|" * (len(CORNERS) + 1)]
    rows = [("vtail_v (M7's drain)", "headroom", "vtail_v", "-"),
            ("vds7_v", "headroom", "vds7_v", "-"),
            ("vdsat7_v", "headroom", "vdsat7_v", "-"),
            (f"headroom7_mv = vds7 - vdsat7, at {p['vstart']:g} V", "headroom", "headroom7_mv", "-"),
            (f"headroom7_mv at the OTA's vcm {vcm:g} V", "headroom_vcm", "headroom7_mv", "-"),
            ("id7_ua (the tail current)", "headroom", "id7_ua", "-"),
            (f"gain_db at {p['vstart']:g} V", "gain", "gain_db", f"the OTA's {limit_text(ota_limits, 'dc_gain')}, "
             f"judged at vcm {vcm:g} V"),
            (f"gain_db at the OTA's vcm {vcm:g} V", "gain_vcm", "gain_db", limit_text(ota_limits, "dc_gain"))]
    for label, part, name, ctx in rows:
        out.append(f"| {label} | " + " | ".join(f"{figures[c][part][name]:.4g}" for c in CORNERS) + f" | {ctx} |")
    out += ["", "## The slope at ff, 1.98 V, 125 C", "",
            "benches/integrator/ramp.sp with its post script benches/integrator/ramp_fit.py (the figures of the "
            f"ramp row's definition), at ff, 1.98 V, 125 C: with R and C low, as the specification's {HOT_FROM} pairs "
            f"them, and with R and C nominal; first {HOT_FROM} itself ({by[HOT_FROM]['temp']:g} C), on the same "
            "netlist.", "",
            "| corner | temp (C) | res and cap | " + " | ".join(RAMP) + " |", "|---|---|---|" + "---|" * len(RAMP)]
    for c, f in hot:
        for n in RAMP:
            if n not in f:
                raise StudyError(f"no figure {n} of the ramp at {c['name']}")
        out.append(f"| {c['name']} | {c['temp']:g} | {c.get('res', 'nom')} | " + " | ".join(f"{f[n]:.5g}" for n in RAMP)
                   + " |")
    out += ["", f"For context: the integrator's {limit_text(limits, 'ramp_slope')}; adc8's lsb row (3.2 mV a period "
            "of fclk) also caps the slope at 0.16 V/us (the integrator's datasheet gives adc8's window).", "",
            "## Second computations of the corner header", ""]
    out += [f"- {'agrees' if ok else 'MISS'}: {text}" for ok, text in cross]
    out += ["", "Signoff's runs: " + "; ".join(f"`{c}`" for c in commands) + "."]
    return "\n".join(out) + "\n"


def main(argv=None):
    try:
        if not NETLIST.is_file():
            raise StudyError(f"{NETLIST} is missing: make netlist first")
        limits = spice.load_limits(LIMITS)
        ota_limits = spice.load_limits(OTA_LIMITS)
        vcm = shared_params(ota_limits, OTA_LIMITS)["vcm"]
        shared_params(limits, LIMITS)
        before = stamp.tree()
        shutil.rmtree(RUNS, ignore_errors=True)
        kit = limits["kit"]
        figures = {}
        for name in CORNERS:
            c = spice.corner_of(limits, name)
            figures[name] = {
                "headroom": run_one(kit, c, "benches/integrator/headroom.sp", HEADROOM, RUNS / name / "headroom", NETLIST),
                "headroom_vcm": run_one(kit, at_vcm(c, vcm), "benches/integrator/headroom.sp", HEADROOM,
                                        RUNS / name / "headroom_vcm", NETLIST),
                "gain": run_one(kit, c, "benches/integrator/ota_gain.sp", GAIN, RUNS / name / "ota_gain", NETLIST),
                "gain_vcm": run_one(kit, at_vcm(c, vcm), "benches/integrator/ota_gain.sp", GAIN,
                                    RUNS / name / "ota_gain_vcm", NETLIST)}
        hot = []
        for c in hot_corners(limits):
            hot.append((c, run_one(kit, c, "benches/integrator/ramp.sp", RAMP, RUNS / c["name"] / "ramp", NETLIST,
                                   post="benches/integrator/ramp_fit.py")))
        their_gain, gain_cmd = signoff_tt_gain()
        their_slope, slope_cmd = signoff_hot_slope()
        cross = checks(figures["tt"]["gain_vcm"]["gain_db"], their_gain, hot[1][1]["slope_vus"], their_slope)
        for ok, text in cross:
            print(f"study-integrator: {'agrees' if ok else 'MISS'} {text}")
        if not all(ok for ok, _ in cross):
            print("study-integrator: the own corner header does not reproduce signoff's figures; no report written")
            return 1
        for name in CORNERS:
            for part, got in figures[name].items():
                for k, v in got.items():
                    print(f"study-integrator: {name} {part}.{k} = {v:.6g}")
        for c, got in hot:
            for k, v in got.items():
                print(f"study-integrator: {c['name']} ramp.{k} = {v:.6g}")
        made = stamp.line(COMMAND, before, stamp.tree())
        text = report(limits, ota_limits, figures, hot, cross, made, [gain_cmd, slope_cmd])
        Path(REPORT).write_text(text)
        print(f"study-integrator: {REPORT} written")
        return 0
    except (StudyError, spice.SpiceError, stamp.StampError, ValueError) as err:
        print(f"study-integrator: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
