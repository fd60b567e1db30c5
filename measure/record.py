"""Reading a bench record, and the clock phases and held samples found in it.

A record is what an ngspice bench writes with `set wr_singlescale`, `set wr_vecnames`
and `wrdata FILE vclk iod iin`: a first line of vector names separated by spaces, then
one row of numbers per simulator time point (the steps are not uniform). Columns are
found by name:

    time  s  simulator time, strictly increasing
    vclk  V  the IP's clock pin: high = sampling, low = hold
    iod   A  differential output current into the load (held current in hold)
    iin   A  differential input current, in+ minus in-, of the bench's sources

Lines that start with '#' before the names line are comments (ngspice writes none;
the generated test records carry a note there). Any other irregularity is an error:
a missing column, a field that is not a number, a row of the wrong length, a time
that does not increase, or a NaN or infinite value.

Clock edges are the crossings of vclk through (max+min)/2, placed by linear
interpolation. A hold phase runs from a falling edge to the next rising edge. Its held
sample is the trapezoidal mean of iod over the last 20% of the phase; its input is iin
at the phase's falling edge, interpolated. The clock grid is checked: every spacing of
falling edges is 1/fs within 1%, and every period's high share (duty) is 40-60%.
"""
import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

COLUMNS = ("time", "vclk", "iod", "iin")
HELD_SHARE = 0.2          # the held sample is the mean over the last 20% of a hold phase
GRID_TOL = 0.01           # falling-edge spacing within 1% of 1/fs
DUTY_MIN, DUTY_MAX = 0.40, 0.60


class MeasureError(Exception):
    """A record or an argument that can not give a figure."""


@dataclass
class Record:
    source: str
    time: np.ndarray
    vclk: np.ndarray
    iod: np.ndarray
    iin: np.ndarray
    extra: dict = None       # further columns asked for by name (read_record's extra)


@dataclass
class Clock:
    level: float
    rising: np.ndarray
    falling: np.ndarray


def record_path(name):
    """A relative record name is taken in $SIGNOFF_DIR when that is set, else here."""
    path = Path(name)
    if not path.is_absolute():
        base = os.environ.get("SIGNOFF_DIR")
        path = Path(base) / path if base else Path.cwd() / path
    return path


def read_record(name, extra=()):
    path = record_path(name)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise MeasureError(f"record not found: {path}") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasureError(f"record not readable: {path}: {exc}") from None
    return parse_record(text, str(path), extra)


def parse_record(text, source="record", extra=()):
    lines = text.rstrip().split("\n")
    first = 0
    while first < len(lines) and lines[first].startswith("#"):
        first += 1
    if first >= len(lines) or not lines[first].strip():
        raise MeasureError(f"{source}: no line of vector names")
    names = lines[first].split()
    if len(set(names)) != len(names):
        raise MeasureError(f"{source}: a vector name appears twice: {' '.join(names)}")
    missing = [c for c in (*COLUMNS, *extra) if c not in names]
    if missing:
        raise MeasureError(f"{source}: missing column {', '.join(missing)} "
                           f"(found {' '.join(names)})")
    rows = []
    for number, line in enumerate(lines[first + 1:], start=first + 2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{source}: line {number} has {len(fields)} fields, "
                               f"the names line has {len(names)}")
        try:
            rows.append([float(f) for f in fields])
        except ValueError:
            raise MeasureError(f"{source}: line {number} has a field that is not a "
                               f"number: {line.strip()!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{source}: fewer than two rows of data")
    data = np.array(rows, dtype=float)
    bad = ~np.isfinite(data)
    if bad.any():
        row, col = np.argwhere(bad)[0]
        raise MeasureError(f"{source}: line {first + 2 + row} holds {data[row, col]} "
                           f"in column {names[col]}")
    col = {n: data[:, names.index(n)] for n in COLUMNS}
    steps = np.diff(col["time"])
    if (steps <= 0).any():
        k = int(np.argmax(steps <= 0))
        raise MeasureError(f"{source}: time does not increase at line {first + 3 + k}")
    more = {n: data[:, names.index(n)] for n in extra}
    return Record(source, col["time"], col["vclk"], col["iod"], col["iin"], more)


def crossings(t, v, level):
    """Rising and falling crossings of v through level, by linear interpolation."""
    above = v > level
    k = np.flatnonzero(above[:-1] != above[1:])
    tc = t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    rising = ~above[k]
    return tc[rising], tc[~rising]


def clock_edges(rec):
    vmax, vmin = float(rec.vclk.max()), float(rec.vclk.min())
    if vmax - vmin <= 0.0:
        raise MeasureError(f"{rec.source}: vclk never moves, no clock edges")
    level = 0.5 * (vmax + vmin)
    rising, falling = crossings(rec.time, rec.vclk, level)
    return Clock(level, rising, falling)


def check_grid(clock, fs):
    """Every falling-edge spacing is 1/fs within 1%; every period's duty is 40-60%."""
    f = clock.falling
    if len(f) < 2:
        raise MeasureError(f"clock grid: {len(f)} falling edge(s), at least two needed "
                           f"to check the spacing against 1/fs")
    period = 1.0 / fs
    spacing = np.diff(f)
    dev = spacing / period - 1.0
    worst = int(np.argmax(np.abs(dev)))
    if abs(dev[worst]) > GRID_TOL:
        raise MeasureError(f"clock grid: falling edges at {f[worst]:.9g} s and "
                           f"{f[worst + 1]:.9g} s are {spacing[worst]:.6g} s apart, "
                           f"1/fs is {period:.6g} s (limit 1%)")
    # crossings alternate, so the one rising edge between two falling edges is the
    # first rising edge after the earlier one
    rise = clock.rising[np.searchsorted(clock.rising, f[:-1], side="right")]
    for k in range(len(f) - 1):
        duty = (f[k + 1] - rise[k]) / spacing[k]
        if not DUTY_MIN <= duty <= DUTY_MAX:
            raise MeasureError(f"clock grid: duty {duty * 100:.1f}% in the period ending "
                               f"at {f[k + 1]:.9g} s (limit 40-60%)")


def hold_phases(clock):
    """(start, end) of each complete hold phase: a falling edge to the next rising edge."""
    phases = []
    for tf in clock.falling:
        later = clock.rising[clock.rising > tf]
        if len(later):
            phases.append((float(tf), float(later[0])))
    return phases


def interp_at(t, y, x):
    return np.interp(x, t, y)


def window_mean(t, y, a, b):
    """Trapezoidal mean of y over [a, b] on the record's own (non-uniform) points."""
    if not (t[0] <= a < b <= t[-1]):
        raise MeasureError(f"window {a:.9g}..{b:.9g} s is not inside the record "
                           f"({t[0]:.9g}..{t[-1]:.9g} s)")
    inner = (t > a) & (t < b)
    ts = np.concatenate(([a], t[inner], [b]))
    ys = np.concatenate(([np.interp(a, t, y)], y[inner], [np.interp(b, t, y)]))
    return float(trapezoid(ys, ts) / (b - a))


def held_samples(rec, phases):
    """Held sample (mean of iod over the last 20%) and input (iin at the falling edge)."""
    held = np.array([window_mean(rec.time, rec.iod, tr - HELD_SHARE * (tr - tf), tr)
                     for tf, tr in phases])
    inputs = interp_at(rec.time, rec.iin, np.array([tf for tf, _ in phases]))
    return held, inputs


def clocked_samples(rec, fs, settle, count):
    """Check the grid, drop `settle` hold phases and return the next `count` samples."""
    clock = clock_edges(rec)
    check_grid(clock, fs)
    phases = hold_phases(clock)
    if len(phases) < settle + count:
        raise MeasureError(f"truncated: {len(phases)} complete hold phases, "
                           f"{settle} settle + {count} samples needed")
    settle_in = interp_at(rec.time, rec.iin, np.array([tf for tf, _ in phases[:settle]]))
    held, inputs = held_samples(rec, phases[settle:settle + count])
    return held, inputs, settle_in


# Command line ----------------------------------------------------------------------

class Parser(argparse.ArgumentParser):
    """Argument errors are measurement errors: `error:` on stderr and status 1."""

    def error(self, message):
        raise MeasureError(f"arguments: {message}")


def positive(name, value):
    if not np.isfinite(value) or value <= 0:
        raise MeasureError(f"arguments: --{name} must be a positive number, got {value}")
    return value


def run(measure, argv=None):
    """Run one measurement; print its lines only when all of them are made."""
    try:
        lines = measure(argv)
    except MeasureError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    except Exception as exc:   # a crash is a failed measurement, never a figure
        print(f"error: the measurement failed: {type(exc).__name__}: {exc}",
              file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0
