"""adc8 (architecture 12.4): no devices of its own. Its predictions per corner come from the
integrator's and the comparator's committed sizings (their own predict at that corner) and
the sequencer's wake-up (rtl/adc8_seq.v): the LSB is the ramp's slope over fclk; the code of
vhi counts the ramp's time from its start (less its lag) to vhi plus the comparator's delay
in clock periods; the conversion of vhi takes the wake-up and those periods; its energy is
vdd times both blocks' supply currents over that time (the enable-high time ends one period
after the deciding edge).
"""
import json
import math
import sys
from pathlib import Path

from bowgm.designs import ROOT
from bowgm.spice import SpiceError, corner_of
from bowgm.blocks import comparator, integrator
from bowgm.search import DesignError  # noqa: F401 (the block's API)

CELL = "adc8"
PORTS = ["vdd", "vss", "vstart", "vin", "rst", "en", "cmp"]
SCHEMA = {
    "margins": {"span_covered": "%", "lsb": "%", "conversion_time": "%", "energy": "%"},
    "choices": {"integrator_sizing": "path", "comparator_sizing": "path", "wake_periods": "x"},
    "search": {},
}
WHOLE = ("wake_periods",)
PARAMS = ("fclk", "vstart", "vlo", "vhi")
FORMULAS = integrator.FORMULAS + comparator.FORMULAS
HINTS = {}
ROWS = {
    "linearity.code_vhi": (("code_vhi",), "span_covered", "a steeper ramp (the integrator's R C)"),
    "linearity.lsb_mv": (("lsb_mv",), "lsb", "a slower ramp"),
    "convert.time_us": (("time_us",), "conversion_time", "a shorter wake-up or a steeper ramp"),
    "convert.energy_nj": (("energy_nj",), "energy", "less supply current or a shorter conversion"),
}
ALLOW = {}
DIMS = ()


class Context:
    def __init__(self, spec, corners, tables_root, needs, cm_low_max):
        self.spec, self.corners, self.needs = spec, corners, needs


def _sizing(path):
    try:
        return json.loads((ROOT / path).read_text())
    except (OSError, json.JSONDecodeError) as err:
        raise DesignError({"error": f"{path}: cannot read ({err})"}, {"candidates": 0}) from None


def predict(sizing, corner, tables_root, wiring=True):
    d, p = sizing["design"], corner["params"]
    ci = integrator.predict(_sizing(d["integrator_sizing"]), {**corner, "params": {**p, "cload": 100e-15}},
                            tables_root, wiring)
    cmp_corner = {**corner, "params": {**p, "cload": 20e-15, "slope": ci["slope_vus"] * 1e6, "vod": 0.01}}
    cc = comparator.predict(_sizing(d["comparator_sizing"]), cmp_corner, tables_root, wiring)
    period = 1 / p["fclk"]
    slope = ci["slope_vus"] * 1e6
    t_vhi = (p["vhi"] - p["vstart"]) / slope + ci["start_mv"] * 1e-3 / slope + cc["delay_vhi_ns"] * 1e-9
    code_vhi = t_vhi / period
    time_s = (d["wake_periods"] + code_vhi + 1) * period
    idd = (ci["idd_ua"] + cc["idd_ua"]) * 1e-6
    return {"lsb_mv": slope * period * 1e3, "code_vhi": code_vhi, "time_us": time_s * 1e6,
            "energy_nj": corner["vdd"] * idd * (time_s + period) * 1e9, "idd_ua": idd * 1e6,
            "slope_vus": ci["slope_vus"], "delay_vhi_ns": cc["delay_vhi_ns"]}


def design(spec, ctx, tables_root):
    body = {"devices": {}, "design": {"integrator_sizing": spec["integrator_sizing"],
                                      "comparator_sizing": spec["comparator_sizing"],
                                      "wake_periods": int(spec["wake_periods"])}}
    pred = {c["name"]: predict(body, c, tables_root) for c in ctx.corners}
    return body, pred, {"candidates": 1}


def design_record(spec, x, rec):
    return {}


def study(body, spec_path, corners, tables_root):
    return {}


def linearity_module(path=ROOT / "benches" / "adc8" / "linearity.py"):
    """The linearity bench's post script as a module (its linearity, endpoint and
    LinearityError), so that the datasheet and make adc8-histogram compute the transfer, INL
    and DNL as signoff's run of it does. A missing script fails (ValueError)."""
    import importlib.util
    if not Path(path).is_file():
        raise ValueError(f"{path}: no such file")
    spec = importlib.util.spec_from_file_location("adc8_linearity", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# The datasheet's conversion section (bowgm.datasheet, the [datasheet.converter] table of
# designs/adc8/block.toml): the transfer, INL and DNL of each corner from the signoff run's
# linearity runs, the conversion time and energy rows, and Walden's figure of merit with ENOB
# estimated from the static transfer.

# a recomputed figure against the signoff run's row: values.csv holds 7 significant digits
REPEAT_REL = 1e-6


def error_power(transitions):
    """The mean square of the static error, in LSB^2 of the line through the end transitions,
    for an input spread evenly between the end transitions. TRANSITIONS: [(k, vin, INL_k,
    DNL_k)] for k = k_a .. k_b, consecutive (the linearity bench's rows, linearity.csv), INL
    against that line (0 at both ends).

    Code k covers vin from v_k to v_k+1, and its output is taken at its centre on the line,
    c_k = v_ka + (k - k_a + 1/2) L (L the line's LSB, v_k = v_ka + (k - k_a + INL_k) L). The
    error c_k - vin integrates over the code to [(c_k - v_k)^3 - (c_k - v_k+1)^3]/3 =
    L^3 [(1/2 - INL_k)^3 + (1/2 + INL_k+1)^3]/3; over the N = k_b - k_a codes, spread over
    N L, P = (1/N) sum_k [(1/2 - INL_k)^3 + (1/2 + INL_k+1)^3]/3 in LSB^2. INL = 0 everywhere
    gives 1/12, the quantisation noise alone; a code wider or narrower than L (DNL) and a code
    whose centre lies off the line (INL) add to it. Fewer than two codes, or transitions that are
    not consecutive codes, fail (ValueError)."""
    inl = {}
    for k, _, i, _ in transitions:
        if k in inl:
            raise ValueError(f"transition {k} given twice")
        inl[k] = i
    ks = sorted(inl)
    if len(ks) < 3 or ks != list(range(ks[0], ks[-1] + 1)):
        raise ValueError(f"transitions {ks[:1]} .. {ks[-1:]}: need consecutive codes, at least two")
    n = ks[-1] - ks[0]
    return sum(((0.5 - inl[k]) ** 3 + (0.5 + inl[k + 1]) ** 3) / 3 for k in ks[:-1]) / n


def enob(transitions, lsb_line, vlo, vhi):
    """Effective bits over the span from the static transfer alone: log2((vhi - vlo) /
    sqrt(12 P)), P = error_power(TRANSITIONS) L^2, L = LSB_LINE (V). A full-scale sine over the
    span, (vhi - vlo)/2 in amplitude, against an error of power P has SINAD = 10
    log10((vhi - vlo)^2/8 / P), and (SINAD - 1.76)/6.02 is this; an ideal converter, P = L^2/12,
    gives log2((vhi - vlo)/L). No noise is in it: an estimate."""
    if not (lsb_line > 0 and vhi > vlo):
        raise ValueError(f"LSB {lsb_line:g} V, span {vlo:g} to {vhi:g} V: need a positive LSB and span")
    return math.log2((vhi - vlo) / (lsb_line * math.sqrt(12 * error_power(transitions))))


def walden_pj(energy_nj, bits):
    """Walden's figure of merit, the energy a conversion step: E / 2^ENOB, in pJ."""
    if not energy_nj > 0:
        raise ValueError(f"energy {energy_nj:g} nJ: must be positive")
    return energy_nj * 1e3 / 2 ** bits


def _row(rows, row, corner):
    got = [v for where, v, _, _ in rows.get(row, []) if where == corner]
    if len(got) != 1:
        raise ValueError(f"row {row}: {len(got)} figures at corner {corner} in the signoff run, not one")
    return got[0]


def datasheet_converter(folders, limits, rows, bench="linearity", lin=None):
    """The datasheet's conversion section: {heading, lines, corners: {corner: {transitions,
    figures, vlo, vhi}}}.

    FOLDERS: {corner: the signoff run's folder of BENCH at that corner}, whose trips.txt and
    ramps.txt the linearity bench's post script (benches/adc8/linearity.py: linearity) turns
    into the transfer, INL and DNL as signoff's run of it did; every figure it gives that a row
    of LIMITS names (BENCH.FIGURE) must repeat that row's figure at the corner in ROWS ({row:
    [(where, value, unit, netlist)]}, values.csv) within REPEAT_REL. Then at each corner the
    conversion_time and energy rows, the ENOB estimate (enob) and Walden's figure (walden_pj)
    with the energy row's conversion (vin = vhi, the longest within the span). A corner without
    its folder or figures, a script that cannot compute, and a figure that does not repeat its
    row fail (ValueError)."""
    lin = lin or linearity_module()
    figure_rows = {s["figure"].split(".", 1)[1]: s["name"] for s in limits["spec"]
                   if s["figure"].startswith(f"{bench}.")}
    table = ["| corner | LSB (mV) | code of vlo | code of vhi | INL (LSB) | DNL (LSB) | conversion time (us) "
             "| energy (nJ) | ideal bits | ENOB estimate (bits) | E / 2^ENOB (pJ a step) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    out = {}
    for corner, folder in folders.items():
        try:
            p = corner_of(limits, corner)["params"]
        except SpiceError as err:
            raise ValueError(str(err)) from None
        try:
            figures, transitions = lin.linearity(Path(folder), p["fclk"], p["vlo"], p["vhi"])
        except lin.LinearityError as err:
            raise ValueError(f"{folder}: {err}") from None
        for figure, row in figure_rows.items():
            if figure not in figures:
                continue
            want, got = _row(rows, row, corner), figures[figure]
            if abs(got - want) > REPEAT_REL * abs(want):
                raise ValueError(f"{folder}: {figure} = {got:.7g} from its trips and ramps is not row {row}'s "
                                 f"{want:.7g} of the signoff run at {corner}")
        lsb_line = figures["lsb_line_mv"] * 1e-3
        bits = enob(transitions, lsb_line, p["vlo"], p["vhi"])
        ideal = math.log2((p["vhi"] - p["vlo"]) / lsb_line)
        time_us, energy = _row(rows, "conversion_time", corner), _row(rows, "energy", corner)
        table.append(f"| {corner} | {figures['lsb_mv']:.4g} | {figures['code_vlo']} | {figures['code_vhi']} | "
                     f"{figures['inl_lsb']:.3g} | {figures['dnl_lsb']:.3g} | {time_us:.4g} | {energy:.4g} | "
                     f"{ideal:.3f} | {bits:.3f} | {walden_pj(energy, bits):.3g} |")
        out[corner] = {"transitions": transitions, "figures": figures, "vlo": p["vlo"], "vhi": p["vhi"]}
    lines = table + ["",
        "LSB: the row's, the span over the codes between vlo and vhi; INL, DNL and the codes from the signoff run's "
        "linearity transient at each corner (the trips and ramps of its seven cells through the bench's post script, "
        "whose figures here repeat the run's rows); conversion time and energy: the rows', the conversion of "
        "vin = vhi, the longest within the span.",
        "",
        "ENOB is an estimate from the static transfer: no noise is simulated (neither the ramp's nor the "
        "comparator's, nor the clock's jitter). P is the mean square of the error against the line through the "
        "end transitions for an input spread evenly between them, each code's output taken at its centre on the "
        "line: P = (L^2/N) sum_k [(1/2 - INL_k)^3 + (1/2 + INL_k+1)^3]/3 over the N codes between the end "
        "transitions, L the line's LSB. With INL = 0 at every transition P = L^2/12, the quantisation noise "
        "alone; a code wider or narrower than L (DNL) and a code whose centre lies off the line (INL) add to it. "
        "ENOB = log2((vhi - vlo)/sqrt(12 P)): a full-scale sine over the span against that error has SINAD = "
        "10 log10((vhi - vlo)^2/8 / P), and (SINAD - 1.76)/6.02 gives the same. Ideal bits, log2((vhi - vlo)/L), "
        "is the ENOB of an ideal converter with this LSB: the span holds fewer than 256 codes. The figure of "
        "merit is Walden's (\"Analog-to-digital converter survey and analysis\", IEEE Journal on Selected Areas "
        "in Communications, 1999), the energy a conversion step, E / 2^ENOB. The project's lectures do not "
        "cover quantisation noise; the formula is derived in bowgm/blocks/adc8.py (error_power)."]
    return {"heading": "Conversion: transfer, linearity, time, energy and figure of merit", "lines": lines,
            "corners": out}
