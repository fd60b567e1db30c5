"""Droop of the held current over a long hold, and its settling time (bench droop).

    python3 -m measure.droop --record F --fs 20000 --span 25e-6 --fit 20e-6 --tol 0.04e-9 \
        --window 0.2e-6 --fullscale 80e-9

The last falling edge of the clock starts the long hold at t_h; the clock runs on the
1/fs grid before it (at least one full period is needed to check that) and then stays
low to the end of the record.

Settling criterion: a straight line is fitted by least squares to iod over the last
`fit` seconds of the record (iod resampled on a uniform grid by linear interpolation).
t_s is the first time after t_h after which abs(iod - line) stays below `tol` to the
end of the record; the crossing is placed by linear interpolation between the
record's points. The droop is read from the record, not from the line:
abs(mean iod over [t_s + span, t_s + span + window] - mean iod over [t_s, t_s + window]),
both trapezoidal means on the record's points. Note that the first mean can still carry
up to `tol` of the settling tail.

Rejected: a record whose iod never settles by that criterion (still off the line at
the end, or only inside the fit window), one that ends before t_s + span + window or
holds less than `fit`, a clock edge after t_h, and a held current at t_s below 50% of
full scale (nothing was held).

Prints `droop_na`, `settle_us` (t_s - t_h) and plain lines with both held currents, the
line's slope and the settling point.
"""
import numpy as np

from measure.record import (MeasureError, Parser, check_grid, clock_edges, positive,
                            read_record, run, window_mean)

HELD_MIN_SHARE = 0.5              # |held| at t_s at least 50% of full scale
FIT_POINTS = 2001                 # uniform grid of the line fit


def fit_line(t, y, a, b):
    """Slope and intercept of the least-squares line through y(t) on [a, b]."""
    grid = np.linspace(a, b, FIT_POINTS)
    slope, intercept = np.polyfit(grid - a, np.interp(grid, t, y), 1)
    return float(slope), float(intercept - slope * a)


def settling_point(t, residual, tol, t_h):
    """First time after t_h after which residual stays below tol to the record's end."""
    after = np.flatnonzero(t > t_h)
    off = after[residual[after] >= tol]
    if not len(off):
        return t_h
    k = int(off[-1])
    if k == len(t) - 1:
        return None
    r0, r1 = residual[k], residual[k + 1]
    return float(t[k] + (r0 - tol) / (r0 - r1) * (t[k + 1] - t[k]))


def measure_droop(rec, fs, span, fit, tol, window, fullscale):
    clock = clock_edges(rec)
    check_grid(clock, fs)
    t_h = float(clock.falling[-1])
    late = clock.rising[clock.rising > t_h]
    if len(late):
        raise MeasureError(f"clock edge inside the hold: the clock rises at {late[0]:.9g} s, "
                           f"{(late[0] - t_h) * 1e6:.4g} us after the last falling edge")
    end = float(rec.time[-1])
    if end - fit <= t_h:
        raise MeasureError(f"record ends at {end:.9g} s, {(end - t_h) * 1e6:.4g} us into the "
                           f"hold: shorter than the fit window of {fit * 1e6:g} us")

    slope, intercept = fit_line(rec.time, rec.iod, end - fit, end)
    residual = np.abs(rec.iod - (slope * rec.time + intercept))
    t_s = settling_point(rec.time, residual, tol, t_h)
    if t_s is None:
        raise MeasureError(f"never settles: iod is {residual[-1] * 1e9:.4g} nA off the line "
                           f"fitted over the last {fit * 1e6:g} us at the end of the record "
                           f"(limit {tol * 1e9:g} nA)")
    if t_s > end - fit:
        raise MeasureError(f"never settles: iod stays within {tol * 1e9:g} nA of the line "
                           f"only from {(t_s - t_h) * 1e6:.4g} us into the hold, inside the "
                           f"fit window ({(end - fit - t_h) * 1e6:.4g} us on)")
    if end < t_s + span + window:
        raise MeasureError(f"record ends at {end:.9g} s, before t_s+span+window = "
                           f"{t_s + span + window:.9g} s (t_s {(t_s - t_h) * 1e6:.4g} us "
                           f"into the hold)")

    held1 = window_mean(rec.time, rec.iod, t_s, t_s + window)
    held2 = window_mean(rec.time, rec.iod, t_s + span, t_s + span + window)
    if abs(held1) < HELD_MIN_SHARE * fullscale:
        raise MeasureError(f"nothing held: |iod| at t_s is {abs(held1) * 1e9:.4g} nA, "
                           f"below 50% of full scale {fullscale * 1e9:.4g} nA")
    return {"droop_na": abs(held2 - held1) * 1e9, "settle_us": (t_s - t_h) * 1e6,
            "held1": held1, "held2": held2, "slope": slope, "t_h": t_h, "t_s": t_s,
            "end": end}


def main_lines(argv=None):
    p = Parser(prog="python3 -m measure.droop", description=__doc__.split("\n\n")[0])
    p.add_argument("--record", required=True, help="wrdata record (time vclk iod iin)")
    p.add_argument("--fs", type=float, required=True, help="clock rate before the hold, Hz")
    p.add_argument("--span", type=float, required=True, help="droop interval from t_s, s")
    p.add_argument("--fit", type=float, required=True,
                   help="line fit over this last part of the record, s")
    p.add_argument("--tol", type=float, required=True,
                   help="settled band about the line, A")
    p.add_argument("--window", type=float, required=True, help="averaging window, s")
    p.add_argument("--fullscale", type=float, required=True,
                   help="differential full scale, A")
    a = p.parse_args(argv)
    for name in ("fs", "span", "fit", "tol", "window", "fullscale"):
        positive(name, getattr(a, name))
    r = measure_droop(read_record(a.record), a.fs, a.span, a.fit, a.tol, a.window,
                      a.fullscale)
    return [f"droop_na = {r['droop_na']:.6f}",
            f"settle_us = {r['settle_us']:.4f}",
            f"held {r['held1'] * 1e9:+.4f} nA at t_s and {r['held2'] * 1e9:+.4f} nA "
            f"{a.span * 1e6:g} us later (means over {a.window * 1e6:g} us); line fitted "
            f"over the last {a.fit * 1e6:g} us of the record, slope "
            f"{r['slope'] * a.span * 1e9:+.4f} nA per {a.span * 1e6:g} us",
            f"settled: iod within {a.tol * 1e9:g} nA of that line from t_s, "
            f"{r['settle_us']:.4f} us after the last falling edge at {r['t_h']:.9g} s, "
            f"to the end of the record {(r['end'] - r['t_h']) * 1e6:.4g} us into the hold"]


def main(argv=None):
    return run(main_lines, argv)


if __name__ == "__main__":
    raise SystemExit(main())
