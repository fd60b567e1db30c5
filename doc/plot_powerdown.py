"""Power-down state: G, X, H and the inputs against both rails, from startup and supply runs.

    python3 doc/plot_powerdown.py startup build/sim/startup_tt_m0 build/sim/startup_tt_m1
    python3 doc/plot_powerdown.py supply build/sim/supply_tt build/sim/supply_ss build/sim/supply_ff

startup: reads startup_nodes.dat of each run folder, prints each node group's least distance from
vss and from vdd before the pd entry, at the entry, in power-down, at the exit and after it, and
writes doc/powerdown_startup.png. supply: reads supply_nodes.dat of every power-down run (pd = 1)
in each folder, prints the same distances at rest and writes doc/powerdown_supply.png.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

from plot_common import FIGSIZE, ROOT, bench_folder, describe, fail, finish, run_name

PD_ON_MS = 1.0
PD_OFF_MS = 1.2
ENTRY_MS = 0.02
END_MS = 3.201
GROUPS = (("G", ("v(xip.gp)", "v(xip.gn)")),
          ("X", ("v(xip.xcore.xp)", "v(xip.xcore.xn)")),
          ("H", ("v(xip.xcore.hp)", "v(xip.xcore.hn)")),
          ("inputs", ("v(inp)", "v(inn)")))


def read(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        fail(f"no record {path}")
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or len(data) < 2:
        fail(f"{path}: {len(names)} names, {data.shape[1]} columns, {len(data)} rows")
    return {name: data[:, i] for i, name in enumerate(names)}


def distances(rec, mask):
    """Least distance of each group from vss and from vdd over the masked points (mV)."""
    out = {}
    for group, nodes in GROUPS:
        low = min(np.min(rec[node][mask]) for node in nodes)
        high = min(np.min(rec["v(vdd)"][mask] - rec[node][mask]) for node in nodes)
        out[group] = (low * 1e3, high * 1e3)
    return out


def exit_end(rec):
    """End of the exit window: pdi has fallen after the pd exit, plus 20 us."""
    t = rec["time"]
    after = (t > PD_OFF_MS * 1e-3) & (rec["v(xip.pdi)"] < rec["v(vdd)"] / 2)
    if not after.any():
        fail("pdi never falls after the pd exit")
    return t[after][0] * 1e3 + 0.02


def startup(runs, out):
    fig, axes = plt.subplots(len(runs), 3, figsize=(FIGSIZE[0] * 1.25, FIGSIZE[1] * 0.85 * len(runs)),
                             squeeze=False, gridspec_kw={"width_ratios": (3, 1.3, 2)})
    lines = []
    for row, run in zip(axes, runs):
        folder = bench_folder(run, "startup")
        corner, source = describe(folder)
        mode = "mode 1" if "mode_1" in folder.name else "mode 0"
        rec = read(folder / "startup_nodes.dat")
        t = rec["time"] * 1e3
        done = exit_end(rec)
        windows = (("before pd", t < PD_ON_MS),
                   ("pd entry", (t >= PD_ON_MS) & (t < PD_ON_MS + ENTRY_MS)),
                   ("in power-down", (t >= PD_ON_MS + ENTRY_MS) & (t < PD_OFF_MS)),
                   ("pd exit", (t >= PD_OFF_MS) & (t < done)),
                   ("after", t >= done))
        print(f"{run_name(folder)} ({corner}, {mode}, {source}); exit window to {done:.3f} ms")
        for name, mask in windows:
            text = ", ".join(f"{g} {lo:.1f} / {hi:.1f}" for g, (lo, hi) in distances(rec, mask).items())
            print(f"  {name:14s} least mV from vss / vdd: {text}")
        spans = ((0, END_MS), (PD_ON_MS - 0.002, PD_ON_MS + 0.01), (PD_OFF_MS - 0.01, done))
        for axis, (lo, hi) in zip(row, spans):
            m = np.flatnonzero((t >= lo) & (t <= hi))
            m = m[::max(1, len(m) // (600 if hi - lo > 1 else 1200))]
            axis.plot(t[m], rec["v(vdd)"][m], color="0.5", lw=0.6, label="vdd")
            axis.plot(t[m], rec["v(pdp)"][m], color="C3", lw=0.6, ls="--", label="pd")
            axis.plot(t[m], rec["v(xip.pdi)"][m], color="C3", lw=0.6, ls=":", label="pdi")
            for (group, nodes), color in zip(GROUPS, ("C0", "C1", "C2", "C4")):
                if group == "H":
                    continue            # H follows X in every state here
                for node, style in zip(nodes, ("-", "--")):
                    axis.plot(t[m], rec[node][m], color=color, lw=0.6, ls=style,
                              label=group if style == "-" else None)
            axis.set_xlim(lo, hi)
            axis.set_ylim(-0.05, 1.4)
            axis.grid(True, alpha=0.3)
            axis.tick_params(labelsize=7)
        row[0].set_ylabel(f"{mode} (V)", fontsize=8)
        row[0].set_title(f"startup, {mode}: whole record", fontsize=8)
        row[1].set_title("pd entry", fontsize=8)
        row[2].set_title("pd exit until pdi has fallen", fontsize=8)
        lines.append(f"startup at {corner}, {mode}, {source}; run {run_name(folder)}")
    axes[0][0].legend(fontsize=6, ncol=4, loc="upper right")
    for axis in axes[-1]:
        axis.set_xlabel("time (ms)", fontsize=8)
    lines.append("solid: + side, dashed: - side")
    finish(fig, lines, out, line_height=0.025)


def supply(runs, out):
    fig, axis = plt.subplots(figsize=FIGSIZE)
    labels, lines, x = [], [], 0
    for run in runs:
        order = {"tt": 0, "ss": 1, "ff": 2}
        for folder in sorted((Path(run) / "spec" / "supply").glob("*pd_1*"),
                             key=lambda f: (order.get(f.name[:2], 3), f.name)):
            corner, source = describe(folder)
            rec = read(folder / "supply_nodes.dat")
            everywhere = np.ones(len(rec["time"]), dtype=bool)
            print(f"{run_name(folder)}/{folder.name} ({corner}, {source}) least mV from vss / vdd: "
                  + ", ".join(f"{g} {lo:.1f} / {hi:.1f}" for g, (lo, hi) in distances(rec, everywhere).items()))
            for k, ((group, nodes), color) in enumerate(zip(GROUPS, ("C0", "C1", "C2", "C4"))):
                low = min(np.min(rec[node]) for node in nodes)
                high = max(np.max(rec[node]) for node in nodes)
                axis.errorbar([x + 0.12 * (k - 1.5)], [(low + high) / 2], yerr=[[(high - low) / 2]],
                              fmt="o", ms=3, color=color, capsize=2, label=group if x == 0 else None)
            axis.plot([x - 0.3, x + 0.3], [np.mean(rec["v(vdd)"])] * 2, color="0.3", lw=1,
                      label="vdd" if x == 0 else None)
            labels.append(folder.name.replace("_pd_1.0", "").replace("_", " ").replace(".0", ""))
            lines.append(f"{corner.split(',')[0]}: {', '.join(corner.split(', ')[1:3])}")
            source_all = source
            x += 1
    if not labels:
        fail("no power-down supply runs (pd_1) in the folders given")
    axis.set_xticks(range(len(labels)))
    axis.set_xticklabels(labels, rotation=30, ha="right", fontsize=6)
    axis.set_ylabel("range over the record (V)", fontsize=8)
    axis.set_ylim(0, 1.4)
    axis.axhline(0, color="k", lw=0.8)
    axis.grid(True, alpha=0.3)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=6, ncol=5, loc="lower center")
    axis.set_title("Power-down, zero input: G, X, H and inputs between the rails", fontsize=9)
    corners = "; ".join(dict.fromkeys(lines))
    finish(fig, [f"supply bench, power-down rows, {source_all}; {corners}", f"runs {', '.join(runs)}"], out)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("bench", choices=("startup", "supply"))
    parser.add_argument("runs", nargs="+")
    parser.add_argument("--out")
    args = parser.parse_args()
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    target = args.out or str(ROOT / "doc" / f"powerdown_{args.bench}.png")
    (startup if args.bench == "startup" else supply)(args.runs, target)
    sys.exit(0)
