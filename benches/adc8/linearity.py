"""adc8 linearity: INL, DNL, code of vhi and LSB from one transient of several cells.

The post script of the linearity bench (architecture 12.4; signoff/adc8.limits.toml, rows
inl, dnl, span_covered, lsb). signoff runs it after the deck, from the project's root, as
`python3 benches/adc8/linearity.py`; it reads what the deck wrote in $SIGNOFF_DIR and the
corner's $SIGNOFF_FCLK, $SIGNOFF_VLO and $SIGNOFF_VHI, and prints "name = value" lines. Python's
standard library only (no numpy), so it needs nothing beyond the python3 on PATH.

What the deck must write in $SIGNOFF_DIR
----------------------------------------
The deck runs n >= 5 instances of the cell, instance i at its own vin_i, in one transient;
rst falls in all of them at t0, and each ramp runs past vhi.

trips.txt: "name = value" lines (ngspice: `set numdgt=12` and `print t0 vin_1 trip_1 ...
> trips.txt`; a plot's name before a dot, tran1.trip_1, is dropped), blank lines allowed,
nothing else:
    t0 = ...      the time of clock edge 0, s. rst falls from it as the convert deck's
                  sequencer lets it fall (d_cosim's output delay, 1 ns, then the dac_bridge's
                  1 ns fall), so both benches count from the same edge.
    vin_i = ...   instance i's vin, V (i = 1 .. n, each once)
    trip_i = ...  the time instance i's cmp first rises through vdd/2 after t0, s (the
                  threshold of the convert deck's adc_bridge)
ramps.txt: `set wr_singlescale`, `set wr_vecnames`, then `wrdata ramps.txt v(x1.NET) ...
v(xn.NET)` with the cell's inner ramp net of instances 1 .. n in that order: a header line
whose first name is "time", then rows of 1 + n numbers (time in s, the ramps in V), times
non-decreasing and reaching back to t0 or before.

The transfer
------------
A conversion counts the clock edges after t0 (edge k at t0 + k/fclk) at which cmp is still
low (rtl/adc8_seq.v), so vin converts to code floor(n(vin)), n(vin) = (trip(vin) - t0) fclk,
held within 0 .. 255; transition k, where the code steps from k-1 to k, is the vin whose trip
time equals edge k: n(vin) = k.

trip(vin) = t_cross(vin) + t_delay(vin): the time the ramp crosses vin (its first rise
through vin after t0, linear between time points) plus the comparator's delay at vin. Each
instance gives its own delay, trip_i - t_cross_i(vin_i), from its own ramp. Between two
instances j and j+1 (vin_j <= vin <= vin_j+1) the crossing is read on the ramp of instance
j+1, which no decision of its comparator has disturbed below vin_j+1 (a ramp of a lower
instance has been kicked by its comparator's decision by then), and the delay is interpolated
linearly in vin between the two instances' delays, each measured against that same ramp. So
trip(vin_i) is instance i's own trip time; where all ramps are equal, the delays are each
instance's own.

Figures, over the transitions k_a .. k_b that lie between vlo and vhi (k_a the first at or
above vlo, k_b the last at or below vhi; at least two codes):
    lsb_line = (v_kb - v_ka)/(k_b - k_a), the LSB of the line through the end transitions
    INL_k = (v_k - v_ka)/lsb_line - (k - k_a)         (k = k_a .. k_b; 0 at both ends)
    DNL_k = (v_k+1 - v_k)/lsb_line - 1                (code k = k_a .. k_b - 1)
    inl_lsb, dnl_lsb: the largest magnitude of each (printed as magnitudes, >= 0)
    code_vhi = floor(n(vhi)) held within 0 .. 255 (255 also where the count saturates)
    lsb_mv = (vhi - vlo)/(code_vhi - code_vlo), 1e3 x: the span over the number of code
             steps between vlo and vhi
Also printed, judged by no row: code_vlo, codes (k_b - k_a), lsb_line_mv, inl_k and dnl_k
(where the largest magnitudes lie), and delay_ns for each instance in order of vin. The
transitions, INL and DNL go to $SIGNOFF_DIR/linearity.csv for the datasheet's plots.

A check that can't run fails: a missing or garbled file, a missing variable, fewer than five
instances, instances that do not span vlo to vhi, a ramp that never reaches vhi or starts at
or above its instance's vin, a trip at or before t0, a transfer that falls anywhere between
vlo and vhi by more than 0.001 periods (transition k would not be one vin) or fewer than two
codes: each stops with a message naming the file or the instance, and exit status 1.

The ramp is an inner net of the cell, probed as in the schematic (v(x1.ramp) for a net ramp
of the cell); under a layout fault signoff reaches only nets labelled in the cell's top level
(`signoff help spec`, "A deck"), so the layout should label it.
"""
import bisect
import math
import os
import sys
from pathlib import Path

MIN_INSTANCES = 5
CODES = 256  # 8 bits: codes 0 .. 255; edge 256 ends every conversion
FALL_PERIODS = 1e-3  # a fall of the transfer smaller than this is not a fall


class LinearityError(Exception):
    """A figure that can't be computed: the message names the file or the instance."""


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise LinearityError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise LinearityError(f"{where}: {text!r} is not a finite number")
    return value


def read_env(name):
    value = os.environ.get(name)
    if value is None or value.strip() == "":
        raise LinearityError(f"${name} is not set")
    return number(value, f"${name}")


def read_trips(path):
    """t0 and the instances [(index, vin, trip)] of trips.txt, ordered by index."""
    if not path.is_file():
        raise LinearityError(f"{path}: no such file (the deck must write it)")
    values = {}
    for n, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        name, sep, value = line.partition("=")
        name = name.strip().lower().rpartition(".")[2]  # print names tran1.trip_1 where plots mix
        if not sep or not name or " " in name:
            raise LinearityError(f"{path}, line {n}: not a 'name = value' line: {line.strip()!r}")
        if name in values:
            raise LinearityError(f"{path}, line {n}: {name} given twice")
        values[name] = number(value.strip(), f"{path}, line {n} ({name})")
    if "t0" not in values:
        raise LinearityError(f"{path}: no t0")
    instances, i = [], 1
    while f"vin_{i}" in values or f"trip_{i}" in values:
        for key in (f"vin_{i}", f"trip_{i}"):
            if key not in values:
                raise LinearityError(f"{path}: no {key}")
        instances.append((i, values.pop(f"vin_{i}"), values.pop(f"trip_{i}")))
        i += 1
    t0 = values.pop("t0")
    if values:
        raise LinearityError(f"{path}: unexpected names {', '.join(sorted(values))} "
                             f"(instances must be numbered 1 .. n without a gap)")
    return t0, instances


def read_ramps(path, count):
    """The time column and COUNT ramp columns of ramps.txt (wrdata, one scale, with names)."""
    if not path.is_file():
        raise LinearityError(f"{path}: no such file (the deck must write it)")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise LinearityError(f"{path}: empty")
    header = lines[0].split()
    if not header or header[0].lower() != "time":
        raise LinearityError(f"{path}, line 1: the header must start with 'time' "
                             f"(wrdata with wr_singlescale and wr_vecnames), not {lines[0].strip()!r}")
    if len(header) != 1 + count:
        raise LinearityError(f"{path}, line 1: {len(header) - 1} ramp columns for {count} instances of trips.txt")
    times, ramps = [], [[] for _ in range(count)]
    for n, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 1 + count:
            raise LinearityError(f"{path}, line {n}: {len(fields)} fields, not {1 + count}")
        row = [number(f, f"{path}, line {n}") for f in fields]
        if times and row[0] < times[-1]:
            raise LinearityError(f"{path}, line {n}: time {row[0]:g} s runs backward")
        times.append(row[0])
        for column, value in zip(ramps, row[1:]):
            column.append(value)
    if len(times) < 2:
        raise LinearityError(f"{path}: fewer than two time points")
    return times, ramps, header[1:]


class Crossing:
    """The first rise of one ramp through a level after t0 (linear between time points)."""

    def __init__(self, times, values, t0, name):
        self.name = name
        if times[0] > t0:
            raise LinearityError(f"{name}: the ramp starts at {times[0]:g} s, after t0 = {t0:g} s")
        i = bisect.bisect_right(times, t0)  # first point after t0
        if i == len(times):
            raise LinearityError(f"{name}: the ramp ends at t0 = {t0:g} s")
        t_a, t_b, v_a, v_b = times[i - 1], times[i], values[i - 1], values[i]
        start = v_a if t_b == t_a else v_a + (v_b - v_a) * (t0 - t_a) / (t_b - t_a)
        self.start = start
        # The running highest value after t0: a new highest point ends a piece on which the
        # first rise through a level is linear in it (the points before may have dipped).
        self.top = [start]        # highest value so far, at the end of each piece
        self.piece = [None]       # (t before, v before, t, v) of the piece ending there
        last_t, last_v = t0, start
        for t, v in zip(times[i:], values[i:]):
            if v > self.top[-1]:
                self.top.append(v)
                self.piece.append((last_t, last_v, t, v))
            last_t, last_v = t, v
        self.highest = self.top[-1]

    def time(self, level):
        """The time of the first rise through LEVEL after t0."""
        if level <= self.start:
            raise LinearityError(f"{self.name}: the ramp starts at {self.start:.6g} V, at or above {level:.6g} V")
        j = bisect.bisect_left(self.top, level)
        if j == len(self.top):
            raise LinearityError(f"{self.name}: the ramp never reaches {level:.6g} V (its highest is {self.highest:.6g} V)")
        t_a, v_a, t_b, v_b = self.piece[j]
        return t_a + (level - v_a) * (t_b - t_a) / (v_b - v_a)

    def pieces(self, lo, hi):
        """(v_a, t_a, v_b, t_b) of each piece on which the first rise through a level between
        LO and HI is linear in the level, in order, cut to LO and HI."""
        j = max(1, bisect.bisect_left(self.top, lo))
        while j < len(self.top):
            t_1, v_1, t_2, v_2 = self.piece[j]
            a, b = max(self.top[j - 1], lo), min(self.top[j], hi)
            yield a, t_1 + (a - v_1) * (t_2 - t_1) / (v_2 - v_1), b, t_1 + (b - v_1) * (t_2 - t_1) / (v_2 - v_1)
            if self.top[j] >= hi:
                break
            j += 1


class Transfer:
    """n(vin) = (trip(vin) - t0) fclk from the instances' ramps and trip times."""

    def __init__(self, t0, fclk, instances, crossings, vlo, vhi):
        self.t0, self.fclk = t0, fclk
        order = sorted(range(len(instances)), key=lambda i: instances[i][1])
        self.vin = [instances[i][1] for i in order]
        self.trip = [instances[i][2] for i in order]
        self.ramp = [crossings[i] for i in order]
        self.names = [crossings[i].name for i in order]
        for a, b, na, nb in zip(self.vin, self.vin[1:], self.names, self.names[1:]):
            if b == a:
                raise LinearityError(f"{na} and {nb} share vin = {a:g} V")
        for v, trip, name in zip(self.vin, self.trip, self.names):
            if trip <= t0:
                raise LinearityError(f"{name}: cmp rose at {trip:g} s, not after t0 = {t0:g} s")
        # Each instance's own delay, from its own ramp (printed), and the delays of both ends
        # of each segment against the ramp of its upper instance (used).
        self.delay = [trip - ramp.time(v) for v, trip, ramp in zip(self.vin, self.trip, self.ramp)]
        self.lower_delay = [self.trip[j] - self.ramp[j + 1].time(self.vin[j]) for j in range(len(self.vin) - 1)]
        # The transfer must not fall between vlo and vhi (transition k would not be one vin):
        # n is linear on each piece of a ramp, so its ends tell; a fall of less than
        # FALL_PERIODS (a kick of a time point's size) is let pass.
        highest = -math.inf
        for j in range(len(self.vin) - 1):
            lo, hi = max(self.vin[j], vlo), min(self.vin[j + 1], vhi)
            if lo >= hi:
                continue
            for v_a, t_a, v_b, t_b in self.ramp[j + 1].pieces(lo, hi):
                for v, t in ((v_a, t_a), (v_b, t_b)):
                    n = (t + self.segment_delay(j, v) - t0) * fclk
                    if n < highest - FALL_PERIODS:
                        raise LinearityError(
                            f"the transfer falls by {highest - n:.3g} periods at vin = {v:.6g} V, between "
                            f"{self.names[j]} and {self.names[j + 1]}: a transition is not one vin")
                    highest = max(highest, n)

    def segment_delay(self, j, v):
        """The delay at V between instances j and j+1, interpolated linearly in vin."""
        w = (v - self.vin[j]) / (self.vin[j + 1] - self.vin[j])
        return (1 - w) * self.lower_delay[j] + w * self.delay[j + 1]

    def trip_time(self, v):
        if not self.vin[0] <= v <= self.vin[-1]:
            raise LinearityError(f"vin = {v:.6g} V lies outside the instances' {self.vin[0]:g} to {self.vin[-1]:g} V")
        j = min(max(bisect.bisect_left(self.vin, v) - 1, 0), len(self.vin) - 2)
        return self.ramp[j + 1].time(v) + self.segment_delay(j, v)

    def n(self, v):
        return (self.trip_time(v) - self.t0) * self.fclk

    def transition(self, k, lo, hi):
        """The vin in [LO, HI] where n = k (n rises there: bisection of a piecewise-linear n)."""
        for _ in range(200):
            mid = 0.5 * (lo + hi)
            if mid <= lo or mid >= hi:
                break
            if self.n(mid) >= k:
                hi = mid
            else:
                lo = mid
        return hi


def endpoint(v):
    """INL and DNL of the transitions V ({k: vin} for k = k_a .. k_b, consecutive, at least
    two codes) against the line through the end transitions: (lsb_line, {k: INL_k},
    {k: DNL_k} for k = k_a .. k_b - 1, the k of the largest INL magnitude, that of the largest
    DNL magnitude; the lower k where two are equal). bowgm's histogram of adc8 (make
    adc8-histogram) runs its transitions through this too."""
    ks = sorted(v)
    k_a, k_b = ks[0], ks[-1]
    if len(ks) < 3 or ks != list(range(k_a, k_b + 1)):
        raise LinearityError(f"transitions {k_a} .. {k_b}: need consecutive codes, at least two")
    lsb_line = (v[k_b] - v[k_a]) / (k_b - k_a)
    if not lsb_line > 0:
        raise LinearityError(f"transitions {k_a} .. {k_b}: the end transitions do not rise ({v[k_a]:g} to {v[k_b]:g} V)")
    inl = {k: (v[k] - v[k_a]) / lsb_line - (k - k_a) for k in range(k_a, k_b + 1)}
    dnl = {k: (v[k + 1] - v[k]) / lsb_line - 1 for k in range(k_a, k_b)}
    inl_k = max(inl, key=lambda k: (abs(inl[k]), -k))
    dnl_k = max(dnl, key=lambda k: (abs(dnl[k]), -k))
    return lsb_line, inl, dnl, inl_k, dnl_k


def code_of(n):
    return min(max(math.floor(n), 0), CODES - 1)


def linearity(folder, fclk, vlo, vhi):
    """The figures from FOLDER's trips.txt and ramps.txt: (figures dict, rows for the CSV)."""
    if not 0 < vlo < vhi:
        raise LinearityError(f"vlo = {vlo:g} V and vhi = {vhi:g} V: need 0 < vlo < vhi")
    if fclk <= 0:
        raise LinearityError(f"fclk = {fclk:g} Hz: must be positive")
    trips_path, ramps_path = folder / "trips.txt", folder / "ramps.txt"
    t0, instances = read_trips(trips_path)
    if len(instances) < MIN_INSTANCES:
        raise LinearityError(f"{trips_path}: {len(instances)} instances; the bench runs {MIN_INSTANCES} or more")
    times, ramps, columns = read_ramps(ramps_path, len(instances))
    crossings = [Crossing(times, ramp, t0, f"instance {i} ({column} of ramps.txt, vin {vin:g} V)")
                 for (i, vin, _), ramp, column in zip(instances, ramps, columns)]
    for crossing in crossings:
        if crossing.highest < vhi:
            raise LinearityError(f"{crossing.name}: the ramp never reaches vhi = {vhi:g} V "
                                 f"(its highest after t0 is {crossing.highest:.6g} V)")
    vins = sorted(vin for _, vin, _ in instances)
    if vins[0] > vlo or vins[-1] < vhi:
        raise LinearityError(f"{trips_path}: the instances span {vins[0]:g} to {vins[-1]:g} V, "
                             f"not vlo = {vlo:g} to vhi = {vhi:g} V")
    transfer = Transfer(t0, fclk, instances, crossings, vlo, vhi)
    n_lo, n_hi = transfer.n(vlo), transfer.n(vhi)
    code_vlo, code_vhi = code_of(n_lo), code_of(n_hi)
    k_a, k_b = max(math.ceil(n_lo), 1), min(math.floor(n_hi), CODES)
    if k_b - k_a < 2 or code_vhi - code_vlo < 1:
        raise LinearityError(f"fewer than two codes between vlo = {vlo:g} V and vhi = {vhi:g} V "
                             f"(n from {n_lo:.4g} to {n_hi:.4g})")
    v = {}
    lo = vlo
    for k in range(k_a, k_b + 1):
        v[k] = lo = transfer.transition(k, lo, vhi)
    lsb_line, inl, dnl, inl_k, dnl_k = endpoint(v)
    figures = {
        "inl_lsb": abs(inl[inl_k]),
        "dnl_lsb": abs(dnl[dnl_k]),
        "code_vhi": code_vhi,
        "lsb_mv": (vhi - vlo) / (code_vhi - code_vlo) * 1e3,
        "code_vlo": code_vlo,
        "codes": k_b - k_a,
        "lsb_line_mv": lsb_line * 1e3,
        "inl_k": inl_k,
        "dnl_k": dnl_k,
        "delay_ns": [d * 1e9 for d in transfer.delay],
    }
    rows = [(k, v[k], inl[k], dnl.get(k)) for k in range(k_a, k_b + 1)]
    return figures, rows


def write_csv(path, rows):
    lines = ["k,vin_v,inl_lsb,dnl_lsb"]
    lines += [f"{k},{vin:.9f},{i:.6f}," + ("" if d is None else f"{d:.6f}") for k, vin, i, d in rows]
    path.write_text("\n".join(lines) + "\n")


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise LinearityError("$SIGNOFF_DIR is not set")
        folder = Path(folder)
        figures, rows = linearity(folder, read_env("SIGNOFF_FCLK"), read_env("SIGNOFF_VLO"),
                                  read_env("SIGNOFF_VHI"))
        write_csv(folder / "linearity.csv", rows)
    except LinearityError as error:
        print(f"linearity.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        for one in value if isinstance(value, list) else [value]:
            print(f"{name} = {one}" if isinstance(one, int) else f"{name} = {one:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
