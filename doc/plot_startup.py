"""Start-up bench: the two CM errors and the held Iod through a supply ramp, a power-down exit and a mode flip.

    python3 doc/plot_startup.py [build/sim/startup_tt_m0]

Reads the startup record of a signoff sim folder and writes doc/startup.png.
"""
import re
import sys

import numpy as np

from plot_common import ROOT, FIGSIZE, fail, finish, run_args, run_name

sys.path.insert(0, str(ROOT))
from measure.record import (HELD_SHARE, MeasureError, clock_edges, hold_phases,  # noqa: E402
                            read_record, window_mean)

OUT = ROOT / "doc" / "startup.png"
CM_BAND_MV = 10
TARGET_NA = -40
EVENTS_MS = ((0.0, "supply ramp"), (1.0, "pd"), (1.2, "pd exit"), (2.2, "mode 0 to 1"))


def main():
    folder, corner, source, out = run_args(__doc__, "build/sim/startup_tt_m0", "startup", OUT)
    try:
        rec = read_record(str(folder / "startup.dat"), extra=("gcm", "xcm"))
        phases = hold_phases(clock_edges(rec))
        held = np.array([window_mean(rec.time, rec.iod, tr - HELD_SHARE * (tr - tf), tr)
                         for tf, tr in phases])
    except MeasureError as exc:
        fail(str(exc))
    t_held = np.array([tr for _, tr in phases]) * 1e3

    # judged CM errors: means over the last 20% of every sampling and every hold phase
    clock = clock_edges(rec)
    ends = np.sort(np.concatenate((clock.rising, clock.falling)))
    windows = [(b - HELD_SHARE * (b - a), b) for a, b in zip(ends[:-1], ends[1:])]
    judged = {name: np.array([window_mean(rec.time, rec.extra[name], lo, hi) for lo, hi in windows])
              for name in ("gcm", "xcm")}
    t_judged = np.array([hi for _, hi in windows]) * 1e3

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t = rec.time * 1e3
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=FIGSIZE)
    top.axhspan(-CM_BAND_MV, CM_BAND_MV, color="0.9")
    for name, color, label in (("gcm", "C0", "CM(G) - vref_g"), ("xcm", "C1", "CM(X) - vref_x")):
        top.plot(t, rec.extra[name] * 1e3, lw=0.4, color=color, alpha=0.35)
        top.plot(t_judged, judged[name] * 1e3, ".", ms=2.5, color=color, label=label)
    top.set_ylim(-4 * CM_BAND_MV, 4 * CM_BAND_MV)
    top.set_ylabel("CM error (mV)", fontsize=8)
    top.legend(loc="lower right", fontsize=7, ncol=2)

    bottom.axhspan(TARGET_NA * 1.01, TARGET_NA * 0.99, color="0.85")
    bottom.plot(t_held, held * 1e9, ".", ms=3, color="k", label="held Iod")
    bottom.set_ylim(TARGET_NA - 10, 5)
    bottom.set_ylabel("held Iod (nA)", fontsize=8)
    bottom.set_xlabel("time (ms)")
    bottom.set_xlim(0, t[-1])
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
        axis.tick_params(labelsize=8)
        for event, _ in EVENTS_MS[1:]:
            axis.axvline(event, color="C3", lw=0.6, ls="--")
    for event, label in EVENTS_MS:
        top.annotate(label, (event, 4 * CM_BAND_MV), xytext=(2, -2), textcoords="offset points",
                     fontsize=6, color="C3", va="top")
    top.set_title("Start-up from mode 0: CM errors (band +-10 mV) and held Iod (band 1 %)", fontsize=9)

    # the bench's node guard prints its verdict in the log; the record is still whole
    guard = re.findall(r"^error: node (\S+) leaves the rails: (?:minimum )?([-+0-9.eE]+) V",
                       (folder / "run.log").read_text(), re.M)
    lines = [f"startup at {corner}, {source}; run {run_name(folder)}",
             "dots: means over the last 20 % of each phase; values off the scale are clipped"]
    if guard:
        lines.append("the node guard voided this run: " + ", ".join(
            f"{node} {float(volts) * 1e3:+.1f} mV past its rail" for node, volts in guard))
    finish(fig, lines, out)


if __name__ == "__main__":
    main()
