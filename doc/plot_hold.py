"""Hold-phase plot (design review F2): G+, G- and the held Iod through the droop bench's 50 us hold.

    python3 doc/plot_hold.py [build/signoff/abbisa/spec/droop/ff/droop.dat] --note "which run"

Reads the droop bench's record and writes doc/hold_g.png.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "doc" / "hold_g.png"
FS = 20e3


def main():
    p = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    p.add_argument("record", nargs="?", default="build/signoff/abbisa/spec/droop/ff/droop.dat")
    p.add_argument("--note", required=True, help="which run made the record")
    a = p.parse_args()
    path = ROOT / a.record
    if not path.is_file():
        sys.exit(f"error: no record at {path}: run the droop bench first")
    data = np.genfromtxt(path, names=True)
    for name in ("time", "vclk", "iod", "gp", "gn"):
        if name not in data.dtype.names:
            sys.exit(f"error: {path} has no column {name}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    hold = 4.5 / FS
    t = (data["time"] - hold) * 1e6
    keep = t > -5
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2))
    top.plot(t[keep], data["gp"][keep] * 1e3, label="G+")
    top.plot(t[keep], data["gn"][keep] * 1e3, label="G-")
    top.set_ylabel("G (mV)")
    top.legend(loc="center right")
    top.grid(True, alpha=0.3)
    bottom.plot(t[keep], data["iod"][keep] * 1e9, color="k")
    bottom.set_ylabel("held Iod (nA)")
    bottom.set_xlabel("time from the start of hold (us)")
    bottom.set_ylim(-85, -75)
    bottom.grid(True, alpha=0.3)
    fig.suptitle(f"Hold at ff, 1.32 V, 70 C, +-40 nA sampled ({a.note})", fontsize=9)
    fig.tight_layout()
    fig.savefig(OUT, dpi=100)
    print(f"wrote {OUT}")


if __name__ == "__main__":
    main()
