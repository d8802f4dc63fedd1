"""Synthetic runs of benches/integrator/ramp.sp for benches/integrator/ramp_fit.py, written at test time.

    python tests/cases/ramp_cases.py OUTDIR

Writes OUTDIR/CASE/ramp_out.txt and ramp_par.txt for each case below, in the form the deck writes
them (wrdata's header "time v(out)", then a time and out a line, 11 digits; "name = value" lines of
t0_s, vstart_v, vlo_v, vhi_v). No waveform is committed. Every case has t0 = 1 us, vstart 0.68 V,
vlo 0.7 V, vhi 1.1 V and time points 5 ns apart from 0 (t0 is point 200); out is held at vstart
(plus the case's start error) up to t0, and a run ends at the first point past vhi + 10 mV, or at
7 us, as the deck's does. A ramp of slope s from vstart reaches vlo at u1 = 0.02 V/s and vhi at
u2 = 0.42 V/s after t0.

  straight_OFFSET   out = vstart + offset + 0.116 V/us (t - t0): offsets 0, +4.9, +5.1 and -5.1 mV
  slope_S           out = vstart + S (t - t0), S in V/us (0.083, 0.085, 0.159, 0.161: each side of
                    the row's 0.084 and 0.160)
  bow_NONLIN        the parabola through (t0 + 0.16 us, vlo) and (t0 + 3.36 us, vhi): out = vlo +
                    0.125 V/us (u - u1) + c (u - u1)(u - u2), u = t - t0, u1 = 0.16 us, u2 = 3.36 us,
                    both on the grid; c from the hand figure NONLIN (mV, signed: the sign of c), see
                    bow_curvature
  bumps_D1_D2       out = vstart + 0.125 V/us (t - t0), plus D1 mV at t0 + 1 us and minus D2 mV at
                    t0 + 2.5 us (single time points)
  slow              out = vstart + 0.06 V/us (t - t0): at 7 us it is at 1.04 V, below vhi
  dead              out at 0 V throughout
  flat              out at vstart throughout
  step_64ns         the 0.125 V/us ramp from vstart, time points 64 ns apart: 50 points in the window
  step_66ns         the same, 66 ns apart: 49 points, one fewer than the script's least
  early_end         the 0.116 V/us ramp file cut at 0.5 us, before t0
  garbled_value     straight_0 with one line's out written "1.0O5e+00"
  garbled_columns   straight_0 with one line of three columns
  garbled_header    straight_0 without its header line
  garbled_time      straight_0 with one line repeated (time does not rise)
  empty             ramp_out.txt empty
  par_missing_key   straight_0 with no vhi_v in ramp_par.txt
  par_garbled       straight_0 with a ramp_par.txt line "vlo_v 0.7"
  par_nan           straight_0 with vstart_v = nan
  no_data           ramp_par.txt only
  no_params         ramp_out.txt only
"""
import sys
from pathlib import Path

T0, STEP, VSTART, VLO, VHI, TEND = 1e-6, 5e-9, 0.68, 0.7, 1.1, 7e-6
K0 = 200                    # t0 / STEP
STOP = VHI + 0.01           # the deck's stop: the first time point past it ends the run
BOW_SLOPE = 0.125e6         # V/s: vlo at u1 = 0.16 us and vhi at u2 = 3.36 us, from vstart
K1, K2 = 32, 672            # u1 and u2 in steps after t0
PARAMS = {"t0_s": T0, "vstart_v": VSTART, "vlo_v": VLO, "vhi_v": VHI}


def bow_curvature(nonlin_mv):
    """c (V/s^2) whose bow_ case gives NONLIN: on the N + 1 = 641 equal steps of the window the
    largest distance from the least-squares line is |c| T^2/6 (1 - 1/N), T = u2 - u1 (see the
    docstring of tests/test_integrator_benches.py)."""
    n, span = K2 - K1, (K2 - K1) * STEP
    return nonlin_mv * 1e-3 / (span ** 2 / 6 * (1 - 1 / n))


def run(out_of_time, step=STEP):
    """Times and out from 0 until out passes STOP or time passes TEND, as the deck's run."""
    times, outs, k = [], [], 0
    while k * step <= TEND * (1 + 1e-12):
        t = k * step
        times.append(t)
        outs.append(out_of_time(k, t))
        if outs[-1] > STOP:
            break
        k += 1
    return times, outs


def ramp(slope, offset=0.0, step=STEP):
    return run(lambda k, t: VSTART + offset + slope * max(t - T0, 0.0), step)


def bow(nonlin_mv):
    c = bow_curvature(nonlin_mv)

    def out(k, t):
        if k <= K0:
            return VSTART
        u, u1, u2 = (k - K0) * STEP, K1 * STEP, K2 * STEP
        if k - K0 == K1:
            return VLO
        if k - K0 == K2:
            return VHI
        return VLO + BOW_SLOPE * (u - u1) + c * (u - u1) * (u - u2)
    return run(out)


def bumps(d1_mv, d2_mv):
    def out(k, t):
        v = VSTART + BOW_SLOPE * max(t - T0, 0.0)
        if k == K0 + 200:
            v += d1_mv * 1e-3
        if k == K0 + 500:
            v -= d2_mv * 1e-3
        return v
    return run(out)


def lines(times, outs):
    return [" time              v(out)           "] + [f" {t:.10e}  {v:.10e} " for t, v in zip(times, outs)]


def write(folder, data_lines=None, params=None):
    folder.mkdir(parents=True, exist_ok=True)
    if data_lines is not None:
        (folder / "ramp_out.txt").write_text("\n".join(data_lines) + "\n")
    if params is not None:
        (folder / "ramp_par.txt").write_text("".join(f"{name} = {value}\n" for name, value in params.items()))


def cases():
    """Each case's name, its ramp_out.txt lines (None: no file) and ramp_par.txt values (None: no file)."""
    straight = lines(*ramp(0.116e6))
    found = {f"straight_{mv:+g}": (lines(*ramp(0.116e6, mv * 1e-3)), PARAMS) for mv in (0, 4.9, 5.1, -5.1)}
    found |= {f"slope_{s:g}": (lines(*ramp(s * 1e6)), PARAMS) for s in (0.083, 0.085, 0.159, 0.161)}
    found |= {f"bow_{mv:+g}": (lines(*bow(mv)), PARAMS) for mv in (1, -1, 0.29, 0.31, -0.29, -0.31)}
    found |= {f"bumps_{a:g}_{b:g}": (lines(*bumps(a, b)), PARAMS) for a, b in ((0.4, 0.2), (0.2, 0.4))}
    found["slow"] = (lines(*ramp(0.06e6)), PARAMS)
    found["dead"] = (lines(*run(lambda k, t: 0.0)), PARAMS)
    found["flat"] = (lines(*run(lambda k, t: VSTART)), PARAMS)
    found["step_64ns"] = (lines(*ramp(BOW_SLOPE, step=64e-9)), PARAMS)
    found["step_66ns"] = (lines(*ramp(BOW_SLOPE, step=66e-9)), PARAMS)
    found["early_end"] = (straight[:101], PARAMS)
    found["garbled_value"] = (straight[:400] + [" 1.9950000000e-06  1.0O5e+00 "] + straight[401:], PARAMS)
    found["garbled_columns"] = (straight[:400] + [straight[400] + " 1.0e+00"] + straight[401:], PARAMS)
    found["garbled_header"] = (straight[1:], PARAMS)
    found["garbled_time"] = (straight[:400] + [straight[399]] + straight[400:], PARAMS)
    found["empty"] = ([], PARAMS)
    found["par_missing_key"] = (straight, {k: v for k, v in PARAMS.items() if k != "vhi_v"})
    found["par_garbled"] = (straight, None)
    found["par_nan"] = (straight, PARAMS | {"vstart_v": "nan"})
    found["no_data"] = (None, PARAMS)
    found["no_params"] = (straight, None)
    return found


def main(outdir):
    for name, (data_lines, params) in cases().items():
        folder = Path(outdir) / name
        if name == "empty":
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "ramp_out.txt").write_text("")
            write(folder, None, params)
        elif name == "par_garbled":
            write(folder, data_lines, None)
            (folder / "ramp_par.txt").write_text("t0_s = 1e-06\nvstart_v = 0.68\nvlo_v 0.7\nvhi_v = 1.1\n")
        else:
            write(folder, data_lines, params)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: ramp_cases.py OUTDIR")
    main(sys.argv[1])
