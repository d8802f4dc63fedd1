"""ramp_fit: the integrator's ramp figures from the files that benches/integrator/ramp.sp writes.

signoff runs it after each run of the ramp bench (post = "python3 benches/integrator/ramp_fit.py"),
from the project's root, with SIGNOFF_DIR naming the run folder; by hand, the folder is its one
argument. It reads two files there:
  ramp_out.txt  wrdata's waveform of out: the header "time v(out)", then a time in s and out in V a line
  ramp_par.txt  "name = value" lines: t0_s (rst's falling edge), vstart_v, vlo_v and vhi_v, as the deck
                used them. Where signoff sets SIGNOFF_VSTART, SIGNOFF_VLO and SIGNOFF_VHI (a post
                script's corner parameters), they must agree with the file.
The window: from the first time point after t0 where out is at or above vlo, to the last one before out
first passes vhi. Through the time points of the window it fits the least-squares line out = a + b t
(time points as ngspice gave them, each weighing the same), and prints, each as "name = value":
  slope_vus  b, in V/us
  nonlin_mv  the largest distance of out from the line over the window's time points, in mV
  start_mv   |line(t0) - vstart|, in mV
  offset_mv  line(t0) - vstart, signed, in mV
It fails (exit status 1, a message naming the file) on a missing or garbled file, a time column that does
not rise, a run that ends before t0, a ramp that never reaches vlo after t0 or never passes vhi, and
fewer than MIN_POINTS time points in the window. No figure is printed then, so the run gives no value.
Only the standard library is used: signoff runs the system's python3 (which has numpy on this
machine); one straight line needs no more than sums.
"""
import math
import os
import sys
from pathlib import Path

DATA = "ramp_out.txt"
PARAMS = "ramp_par.txt"
HEADER = ["time", "v(out)"]
NEEDED = ("t0_s", "vstart_v", "vlo_v", "vhi_v")
# Names of the corner parameters that signoff passes to a post script, beside the file's names.
FROM_SIGNOFF = {"vstart_v": "SIGNOFF_VSTART", "vlo_v": "SIGNOFF_VLO", "vhi_v": "SIGNOFF_VHI"}
# The deck's 5 ns time step puts 500 points in the window at the fastest allowed slope, 0.160 V/us;
# fewer than 50 means a run with a step ten times too coarse or a ramp ten times too fast.
MIN_POINTS = 50


class FitError(Exception):
    """A run whose figures cannot be computed; the message names the file."""


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FitError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FitError(f"{where}: {text!r} is not a finite number")
    return value


def read_params(path):
    """The deck's t0, vstart, vlo and vhi, from its "name = value" lines."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as err:
        raise FitError(f"{path}: cannot read ({err.strerror})") from None
    found = {}
    for k, line in enumerate(lines, 1):
        if not line.strip():
            continue
        parts = line.split("=")
        if len(parts) != 2 or not parts[0].strip():
            raise FitError(f"{path}: line {k}: garbled, not 'name = value': {line.strip()!r}")
        name = parts[0].strip()
        if name in found:
            raise FitError(f"{path}: line {k}: {name} given twice")
        found[name] = number(parts[1].strip(), f"{path}: line {k}")
    missing = [name for name in NEEDED if name not in found]
    if missing:
        raise FitError(f"{path}: no value for {', '.join(missing)}")
    if not found["vlo_v"] < found["vhi_v"]:
        raise FitError(f"{path}: vlo_v {found['vlo_v']} is not below vhi_v {found['vhi_v']}")
    for name, variable in FROM_SIGNOFF.items():
        if variable in os.environ:
            given = number(os.environ[variable], f"{path}: the environment's {variable}")
            # ngspice's print gives numdgt digits (7 without a start-up file), not all
            if abs(given - found[name]) > 1e-6 * max(1.0, abs(given)):
                raise FitError(f"{path}: {name} = {found[name]} but {variable} = {given}: the deck did not "
                               "use the corner's value")
    return found


def read_wave(path):
    """The time points and out of the wrdata file, each line checked."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as err:
        raise FitError(f"{path}: cannot read ({err.strerror})") from None
    if not lines:
        raise FitError(f"{path}: empty")
    if lines[0].split() != HEADER:
        raise FitError(f"{path}: line 1: garbled, expected the header {' '.join(HEADER)!r}")
    times, outs = [], []
    for k, line in enumerate(lines[1:], 2):
        parts = line.split()
        if len(parts) != 2:
            raise FitError(f"{path}: line {k}: garbled, expected a time and out: {line.strip()!r}")
        t, v = (number(p, f"{path}: line {k}") for p in parts)
        if times and t <= times[-1]:
            raise FitError(f"{path}: line {k}: time {t} does not rise from {times[-1]}")
        times.append(t)
        outs.append(v)
    if len(times) < 2:
        raise FitError(f"{path}: no waveform (only {len(times)} time points)")
    return times, outs


def window(times, outs, t0, vlo, vhi, where):
    """Indices of the first and last time point between vlo and vhi after t0."""
    if times[0] > t0 or times[-1] <= t0:
        raise FitError(f"{where}: the run covers {times[0]:.6g} s to {times[-1]:.6g} s, not rst's falling edge "
                       f"at t0 = {t0:.6g} s and a ramp after it")
    after = [k for k, t in enumerate(times) if t > t0]
    first = next((k for k in after if outs[k] >= vlo), None)
    if first is None:
        raise FitError(f"{where}: out never reaches vlo = {vlo} V after rst falls at {t0:.6g} s "
                       f"(highest {max(outs[k] for k in after):.6g} V)")
    past = next((k for k in range(first, len(times)) if outs[k] > vhi), None)
    if past is None:
        raise FitError(f"{where}: out never passes vhi = {vhi} V by the end of the run at {times[-1]:.6g} s "
                       f"(highest {max(outs[first:]):.6g} V)")
    if past - first < MIN_POINTS:
        raise FitError(f"{where}: only {past - first} time points between vlo and vhi, fewer than {MIN_POINTS}")
    return first, past - 1


def fit(times, outs):
    """The least-squares line through the points: its slope and the mean point it passes through."""
    n = len(times)
    tm = sum(times) / n
    vm = sum(outs) / n
    sxx = sum((t - tm) ** 2 for t in times)
    sxy = sum((t - tm) * (v - vm) for t, v in zip(times, outs))
    return sxy / sxx, tm, vm


def figures(folder):
    """The four figures of one run, from the files in FOLDER."""
    folder = Path(folder)
    params = read_params(folder / PARAMS)
    times, outs = read_wave(folder / DATA)
    t0, vstart = params["t0_s"], params["vstart_v"]
    first, last = window(times, outs, t0, params["vlo_v"], params["vhi_v"], folder / DATA)
    t, v = times[first:last + 1], outs[first:last + 1]
    slope, tm, vm = fit(t, v)
    nonlin = max(abs(y - (vm + slope * (x - tm))) for x, y in zip(t, v))
    offset = vm + slope * (t0 - tm) - vstart
    return {"slope_vus": slope * 1e-6, "nonlin_mv": nonlin * 1e3, "start_mv": abs(offset) * 1e3,
            "offset_mv": offset * 1e3}


def main(argv):
    if len(argv) > 2:
        sys.exit("ramp_fit.py: give at most one argument, the run folder")
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("ramp_fit.py: no run folder: give it as the argument or set SIGNOFF_DIR")
    try:
        found = figures(folder)
    except FitError as err:
        sys.exit(f"ramp_fit.py: {err}")
    for name, value in found.items():
        print(f"{name} = {value:.9g}")


if __name__ == "__main__":
    main(sys.argv)
