"""Held staircase of the func bench: differential input and held output current against time.

    python3 doc/plot_func.py [build/sim/func_tt]

Reads the func record of a signoff sim folder and writes doc/func_staircase.png.
"""
import sys

import numpy as np

from plot_common import ROOT, FIGSIZE, fail, finish, run_args, run_name

sys.path.insert(0, str(ROOT))
from measure.record import (MeasureError, clock_edges, clocked_samples, hold_phases,  # noqa: E402
                            read_record)

OUT = ROOT / "doc" / "func_staircase.png"
FS = 20e3
SETTLE = 4               # as the func bench's post step
SAMPLES = 16
BLANK = 1e-6


def main():
    folder, corner, source, out = run_args(__doc__, "build/sim/func_tt", "func", OUT)
    try:
        rec = read_record(str(folder / "func.dat"))
        held, inputs, _ = clocked_samples(rec, FS, SETTLE, SAMPLES)
    except MeasureError as exc:
        fail(str(exc))

    # held sample times: the end of each judged hold phase
    clock = clock_edges(rec)
    phases = hold_phases(clock)[SETTLE:SETTLE + SAMPLES]
    t_held = np.array([end for _, end in phases])

    # switching spikes: blank the first microsecond after every clock edge
    edges = np.sort(np.concatenate((clock.rising, clock.falling)))
    since = rec.time - edges[np.maximum(np.searchsorted(edges, rec.time, side="right") - 1, 0)]
    quiet = (since > BLANK) | (rec.time < edges[0])
    in_hold = rec.vclk < clock.level
    iin = np.where(quiet, rec.iin, np.nan)
    iod = np.where(quiet & in_hold, rec.iod, np.nan)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t = rec.time * 1e3
    fig, ax = plt.subplots(figsize=FIGSIZE)
    ax.plot(t, iin * 1e9, color="0.55", lw=1.0, label="input Iin")
    ax.plot(t, iod * 1e9, color="C0", lw=2.0, label="output Iod in hold")
    ax.plot(t_held * 1e3, held * 1e9, "o", ms=4, mfc="none", color="C3",
            label="held samples")
    ax.set_xlabel("time (ms)")
    ax.set_ylabel("differential current (nA)")
    ax.set_ylim(-100, 100)
    ax.grid(True, alpha=0.3)
    ax.legend(loc="upper left", fontsize=7, ncol=3)
    worst = float(np.max(np.abs((held + inputs) / 80e-9 * 100)))
    ax.set_title(f"Held staircase at 20 kS/s, mode 0: the cell holds -Iin "
                 f"(largest error {worst:.2f} % of full scale)", fontsize=9)
    finish(fig, [f"func at {corner}, {source}; run {run_name(folder)}; "
                 f"the first 1 us after each clock edge is not drawn"], out, 0.04)


if __name__ == "__main__":
    main()
