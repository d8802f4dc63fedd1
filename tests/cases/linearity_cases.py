"""Synthetic outputs of the adc8 linearity deck, for tests/test_adc8_linearity.py.

Writes trips.txt and ramps.txt in the form benches/adc8/linearity.py reads (the form its
docstring asks the deck for): the same ramp for every instance, given as a function of the
time after t0 and its inverse, sampled every `step` seconds (and at any extra times a case
names), with each instance's trip time = t0 + the ramp's crossing of its vin + its delay.
Nothing here is committed output: each test writes its case into its own folder.
"""
import math

T0 = 1e-6          # s: rst falls (clock edge 0)
VSTART = 0.68      # V: the ramp before t0
VLO, VHI = 0.7, 1.1
FCLK = 50e6
T = 1 / FCLK
VINS = [0.7, 0.8, 0.9, 1.0, 1.1]


def write(folder, ramp, crossing, vins=VINS, delays=None, end=6e-6, step=1e-9, extra=(),
          t0=T0, names=None):
    """RAMP(tau) in V for tau >= 0 (VSTART before), CROSSING(v) = its first tau at v."""
    folder.mkdir(parents=True, exist_ok=True)
    delays = delays if delays is not None else [0.0] * len(vins)
    lines = ["t0 = %.15e" % t0]
    for i, (vin, delay) in enumerate(zip(vins, delays), 1):
        lines += ["vin_%d = %.15e" % (i, vin), "trip_%d = %.15e" % (i, t0 + crossing(vin) + delay)]
    (folder / "trips.txt").write_text("\n".join(lines) + "\n")
    times = sorted({round(n * step, 15) for n in range(int(round(end / step)) + 1)}
                   | {t0 + tau for tau in extra} | {t0})
    names = names or [f"v(x{i}.xint.out)" for i in range(1, len(vins) + 1)]
    rows = [" ".join(["time", *names])]
    for t in times:
        v = VSTART if t <= t0 else ramp(t - t0)
        rows.append(" ".join(["%.15e" % t] + ["%.15e" % v] * len(vins)))
    (folder / "ramps.txt").write_text("\n".join(rows) + "\n")


def straight(slope):
    """A straight ramp from VSTART at SLOPE V/s: (ramp, crossing)."""
    return (lambda tau: VSTART + slope * tau), (lambda v: (v - VSTART) / slope)


def bowed(slope, c):
    """VSTART + slope tau - c tau^2 (c > 0 bends it down): (ramp, crossing)."""
    def crossing(v):
        return (slope - math.sqrt(slope * slope - 4 * c * (v - VSTART))) / (2 * c)
    return (lambda tau: VSTART + slope * tau - c * tau * tau), crossing


def stepped(slope, tau_step, height, rise=1e-13):
    """A straight ramp that jumps up by HEIGHT within RISE seconds at TAU_STEP: (ramp,
    crossing), with the extra sample times at both ends of the jump."""
    def ramp(tau):
        return VSTART + slope * tau + height * min(max((tau - tau_step) / rise, 0.0), 1.0)

    def crossing(v):
        below = (v - VSTART) / slope
        if below <= tau_step:
            return below
        above = (v - VSTART - height) / slope
        if above >= tau_step + rise:
            return above
        raise ValueError(f"a vin of {v} V lies on the step")
    return ramp, crossing, (tau_step, tau_step + rise)


def knots(levels):
    """A ramp through (k T, levels[k]), k = 0, 1, ..., linear between: the crossing of
    levels[k] is k T, so with no delay transition k is levels[k] exactly. (ramp, crossing)."""
    def ramp(tau):
        k = min(int(tau / T), len(levels) - 2)
        return levels[k] + (levels[k + 1] - levels[k]) * (tau / T - k)

    def crossing(v):
        for k in range(len(levels) - 1):
            if levels[k] <= v <= levels[k + 1]:
                return (k + (v - levels[k]) / (levels[k + 1] - levels[k])) * T
        raise ValueError(f"{v} V is off the knots")
    return ramp, crossing, [k * T for k in range(len(levels))]
