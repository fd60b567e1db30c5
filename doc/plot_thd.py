"""THD against input amplitude: the behavioural model as a line, the transistor-level runs as markers;
the model's SNDR (noise a .noise estimate with kT/CH) on the same amplitude axis, log scale.

    python3 doc/plot_thd.py [doc/model_sweep.csv]

The CSV starts with a comment line naming the run, then the columns
source,amp_na,thd_dbc,snr_db,sndr_db (source is model or transistor). Writes doc/thd_amplitude.png.
"""
import argparse
import csv
import textwrap
from pathlib import Path

from plot_common import ROOT, FIGSIZE, fail, finish

OUT = ROOT / "doc" / "thd_amplitude.png"
COLUMNS = ["source", "amp_na", "thd_dbc", "snr_db", "sndr_db"]
SOURCES = {"model": "model", "transistor": "transistor level"}


def read_sweep(path):
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        fail(f"{path}: the first line must be a comment naming the run")
    note = lines[0].lstrip("# ").strip()
    reader = csv.DictReader(lines[1:])
    if reader.fieldnames != COLUMNS:
        fail(f"{path}: columns {reader.fieldnames}, expected {COLUMNS}")
    points = {name: [] for name in SOURCES}
    sndr = []
    for number, row in enumerate(reader, start=3):
        if row["source"] not in SOURCES:
            fail(f"{path}: line {number} has source {row['source']!r}")
        try:
            points[row["source"]].append((float(row["amp_na"]), float(row["thd_dbc"])))
            if row["source"] == "model" and row["sndr_db"]:
                sndr.append((float(row["amp_na"]), float(row["sndr_db"])))
        except (TypeError, ValueError):
            fail(f"{path}: line {number} is not a row of numbers")
    if not points["model"] and not points["transistor"]:
        fail(f"{path}: no points")
    return note, {name: sorted(p) for name, p in points.items()}, sorted(sndr)


def main():
    p = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    p.add_argument("csv", nargs="?", default="doc/model_sweep.csv")
    p.add_argument("--out", default=str(OUT))
    a = p.parse_args()
    path = Path(a.csv).resolve()
    if not path.is_file():
        fail(f"no sweep at {path}")
    note, points, sndr = read_sweep(path)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=FIGSIZE)
    if points["model"]:
        amp, thd = zip(*points["model"])
        ax.plot(amp, thd, "-", color="C0", label=SOURCES["model"])
    if points["transistor"]:
        amp, thd = zip(*points["transistor"])
        ax.plot(amp, thd, "o", mfc="none", color="C3", label=SOURCES["transistor"])
    ax.set_xscale("log")
    ax.set_xlabel("amplitude per input (nA)")
    ax.set_ylabel("THD (dBc)")
    ax.set_ylim(bottom=-140)
    ax.grid(True, which="both", alpha=0.3)
    handles, labels = ax.get_legend_handles_labels()
    if sndr:
        ax2 = ax.twinx()
        amp, value = zip(*sndr)
        ax2.plot(amp, value, "--", color="C2", label="model SNDR (.noise estimate)")
        ax2.set_ylabel("SNDR (dB)")
        more, names = ax2.get_legend_handles_labels()
        handles, labels = handles + more, labels + names
    ax.legend(handles, labels, fontsize=8, loc="upper left")
    ax.set_title("THD and SNDR against amplitude, 20 kS/s", fontsize=9)
    finish(fig, textwrap.wrap(note, 100), a.out)


if __name__ == "__main__":
    main()
