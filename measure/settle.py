"""Settling after start-up events (bench startup, F6).

    python3 -m measure.settle --record F --fs 20000 --windows 0:1.5e-3,2e-3:4e-3,4e-3:6e-3 \
        --target -40e-9 --tol 0.01 --cm-tol 0.01

The record holds, besides time, vclk, iod and iin, the two common-mode errors gcm
(CM of G less vref_g) and xcm (CM of X less vref_x), in volts. Each window EVENT:END
starts at an event (supply ramp, power-down exit, mode flip) and ends before the next
disturbance. Every complete hold phase inside a window is judged at its end: the held
sample (mean iod over its last 20%) within tol of target, and the means of gcm and xcm
over the same stretch within +-cm_tol. The phase is also judged at the end of the
sampling phase before it (means over its last 20%), so a CM loop that only settles in
one phase does not pass. The settling time of a window is the end of the last failing
phase less the event (or the end of the first phase, if none fails). A window whose
last MIN_GOOD phases are not all good never settled: that is an error, and no figure
is printed, so the row fails (F6: never settled gives no value).

Prints `settle_us = ...` (the worst window) and one plain line per window.
"""

from measure.record import (MeasureError, Parser, check_grid, clock_edges, hold_phases,
                            positive, read_record, run, window_mean, HELD_SHARE)

MIN_GOOD = 3            # phases in a row that must be good at the end of a window


def parse_windows(text):
    windows = []
    for item in text.split(","):
        try:
            a, b = (float(x) for x in item.split(":"))
        except ValueError:
            raise MeasureError(f"arguments: window {item!r} is not EVENT:END") from None
        if not b > a >= 0:
            raise MeasureError(f"arguments: window {item!r} must have 0 <= EVENT < END")
        windows.append((a, b))
    return windows


def judge_phases(rec, clock, target, tol, cm_tol):
    """(start, end, good) for each complete hold phase, with its sampling phase before."""
    gcm, xcm = rec.extra["gcm"], rec.extra["xcm"]
    out = []
    for tf, tr in hold_phases(clock):
        before = clock.rising[clock.rising < tf]
        if not len(before):
            continue
        ts = float(before[-1])
        good = True
        for a, b in ((tf - HELD_SHARE * (tf - ts), tf), (tr - HELD_SHARE * (tr - tf), tr)):
            for cm in (gcm, xcm):
                if abs(window_mean(rec.time, cm, a, b)) > cm_tol:
                    good = False
        held = window_mean(rec.time, rec.iod, tr - HELD_SHARE * (tr - tf), tr)
        if abs(held - target) > tol * abs(target):
            good = False
        out.append((ts, tr, good))
    return out


def settle_times(phases, windows):
    times = []
    for event, end in windows:
        inside = [p for p in phases if p[0] >= event and p[1] <= end]
        if len(inside) < MIN_GOOD:
            raise MeasureError(f"window {event:g}..{end:g} s holds {len(inside)} complete "
                               f"clock periods, at least {MIN_GOOD} needed")
        if not all(good for _, _, good in inside[-MIN_GOOD:]):
            raise MeasureError(f"never settled after the event at {event:g} s: the last "
                               f"{MIN_GOOD} periods before {end:g} s are not all within limits")
        bad = [t1 for _, t1, good in inside if not good]
        t_settled = bad[-1] if bad else inside[0][1]
        times.append(t_settled - event)
    return times


def main_lines(argv=None):
    p = Parser(prog="python3 -m measure.settle", description=__doc__.split("\n\n")[0])
    p.add_argument("--record", required=True, help="wrdata record (time vclk iod iin gcm xcm)")
    p.add_argument("--fs", type=float, required=True, help="clock rate, Hz")
    p.add_argument("--windows", required=True, help="EVENT:END,... in seconds")
    p.add_argument("--target", type=float, required=True, help="settled held Iod, A")
    p.add_argument("--tol", type=float, required=True, help="held Iod tolerance, share of target")
    p.add_argument("--cm-tol", type=float, required=True, help="CM error limit, V")
    a = p.parse_args(argv)
    for name in ("fs", "tol", "cm_tol"):
        positive(name, getattr(a, name))
    if a.target == 0:
        raise MeasureError("arguments: --target must not be zero")
    windows = parse_windows(a.windows)
    rec = read_record(a.record, extra=("gcm", "xcm"))
    clock = clock_edges(rec)
    check_grid(clock, a.fs)
    phases = judge_phases(rec, clock, a.target, a.tol, a.cm_tol)
    times = settle_times(phases, windows)
    lines = [f"settle_us = {max(times) * 1e6:.3f}"]
    for (event, end), t in zip(windows, times):
        lines.append(f"window from {event * 1e3:g} ms to {end * 1e3:g} ms: settled "
                     f"{t * 1e6:.1f} us after the event")
    return lines


def main(argv=None):
    return run(main_lines, argv)


if __name__ == "__main__":
    raise SystemExit(main())
