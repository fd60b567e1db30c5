"""Sampling-loop phase margin and unity-gain frequency against the DC input, both modes.

    python3 doc/plot_pm.py [doc/loop_pm.csv]

Reads the CSV that doc/stb_sweep.py writes (first line a comment naming the stb runs) and writes
doc/loop_pm.png.
"""
import argparse
import csv
import textwrap
from pathlib import Path

import numpy as np

from plot_common import ROOT, FIGSIZE, fail, finish

OUT = ROOT / "doc" / "loop_pm.png"
COLUMNS = ["mode", "idc_fs", "idc_na", "pm_deg", "ugf_hz"]
PM_MIN = 45


def read_points(path):
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        fail(f"{path}: the first line must be a comment naming the runs")
    reader = csv.DictReader(lines[1:])
    if reader.fieldnames != COLUMNS:
        fail(f"{path}: columns {reader.fieldnames}, expected {COLUMNS}")
    try:
        rows = [[float(row[c]) for c in COLUMNS] for row in reader]
    except (TypeError, ValueError):
        fail(f"{path}: a row that is not numbers")
    if not rows:
        fail(f"{path}: no points")
    return lines[0].lstrip("# ").strip(), np.array(rows)


def main():
    p = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    p.add_argument("csv", nargs="?", default="doc/loop_pm.csv")
    p.add_argument("--out", default=str(OUT))
    a = p.parse_args()
    path = Path(a.csv).resolve()
    if not path.is_file():
        fail(f"no sweep at {path} (python3 doc/stb_sweep.py RUN ...)")
    note, rows = read_points(path)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (left, right) = plt.subplots(1, 2, figsize=FIGSIZE)
    for mode in np.unique(rows[:, 0]):
        pick = rows[rows[:, 0] == mode]
        pick = pick[np.argsort(pick[:, 2])]
        label = f"mode {mode:g} (full scale {abs(pick[:, 2]).max():.0f} nA)"
        left.plot(pick[:, 2], pick[:, 3], "o-", ms=3, label=label)
        right.plot(pick[:, 2], pick[:, 4] * 1e-6, "o-", ms=3, label=label)
    left.axhline(PM_MIN, color="C3", lw=0.8, ls="--", label="limit 45 deg")
    left.set_ylabel("phase margin (deg)", fontsize=8)
    right.set_ylabel("unity-gain frequency (MHz)", fontsize=8)
    right.set_ylim(0, None)
    for axis in (left, right):
        axis.set_xlabel("differential DC input (nA)", fontsize=8)
        axis.grid(True, which="both", alpha=0.3)
        axis.tick_params(labelsize=8)
    left.legend(fontsize=7)
    fig.suptitle("Sampling-loop gain against the DC input", fontsize=9)
    finish(fig, textwrap.wrap(note, 125), a.out, 0.03)


if __name__ == "__main__":
    main()
