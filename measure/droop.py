"""Droop of the held current over a long hold (bench droop).

    python3 -m measure.droop --record F --fs 20000 --t1 1e-6 --t2 26e-6 --window 0.2e-6 \
        --fullscale 80e-9

The last falling edge of the clock starts the long hold at t_h; the clock runs on the
1/fs grid before it (at least one full period is needed to check that) and then stays
low for at least t2 + window. The droop is the magnitude of the change of the held
current: abs(mean iod over t_h+t2 +-window/2 - mean iod over t_h+t1 +-window/2), both
trapezoidal means on the record's points.

Rejected: a record that ends before t_h+t2+window/2, a rising edge before
t_h+t2+window, and a held current at t1 below 50% of full scale (nothing was held).

Prints `droop_na = ...` and one plain line with both held currents.
"""
from measure.record import (MeasureError, Parser, check_grid, clock_edges, positive,
                            read_record, run, window_mean)

HELD_MIN_SHARE = 0.5              # |held| at t1 at least 50% of full scale


def measure_droop(rec, fs, t1, t2, window, fullscale):
    if t1 - window / 2 < 0 or t2 - t1 < window:
        raise MeasureError("arguments: the windows must start after the falling edge "
                           "and not overlap (t1 >= window/2, t2 - t1 >= window)")
    clock = clock_edges(rec)
    check_grid(clock, fs)
    t_h = float(clock.falling[-1])
    end = t_h + t2 + window / 2
    if rec.time[-1] < end:
        raise MeasureError(f"record ends at {rec.time[-1]:.9g} s, before "
                           f"t_h+t2+window/2 = {end:.9g} s")
    early = clock.rising[(clock.rising > t_h) & (clock.rising < t_h + t2 + window)]
    if len(early):
        raise MeasureError(f"hold too short: the clock rises at {early[0]:.9g} s, "
                           f"{(early[0] - t_h) * 1e6:.4g} us after the last falling "
                           f"edge, before t2+window")
    held1 = window_mean(rec.time, rec.iod, t_h + t1 - window / 2, t_h + t1 + window / 2)
    held2 = window_mean(rec.time, rec.iod, t_h + t2 - window / 2, t_h + t2 + window / 2)
    if abs(held1) < HELD_MIN_SHARE * fullscale:
        raise MeasureError(f"nothing held: |iod| at t1 is {abs(held1) * 1e9:.4g} nA, "
                           f"below 50% of full scale {fullscale * 1e9:.4g} nA")
    return {"droop_na": abs(held2 - held1) * 1e9, "held1": held1, "held2": held2,
            "t_h": t_h}


def main_lines(argv=None):
    p = Parser(prog="python3 -m measure.droop", description=__doc__.split("\n\n")[0])
    p.add_argument("--record", required=True, help="wrdata record (time vclk iod iin)")
    p.add_argument("--fs", type=float, required=True, help="clock rate before the hold, Hz")
    p.add_argument("--t1", type=float, required=True, help="first reading after t_h, s")
    p.add_argument("--t2", type=float, required=True, help="second reading after t_h, s")
    p.add_argument("--window", type=float, required=True, help="averaging window, s")
    p.add_argument("--fullscale", type=float, required=True,
                   help="differential full scale, A")
    a = p.parse_args(argv)
    for name in ("fs", "t1", "t2", "window", "fullscale"):
        positive(name, getattr(a, name))
    r = measure_droop(read_record(a.record), a.fs, a.t1, a.t2, a.window, a.fullscale)
    return [f"droop_na = {r['droop_na']:.6f}",
            f"held {r['held1'] * 1e9:+.4f} nA at t1 {a.t1 * 1e6:g} us and "
            f"{r['held2'] * 1e9:+.4f} nA at t2 {a.t2 * 1e6:g} us after the last "
            f"falling edge at {r['t_h']:.9g} s"]


def main(argv=None):
    return run(main_lines, argv)


if __name__ == "__main__":
    raise SystemExit(main())
