"""Run folders of signoff sim, and the figure size and footer that the datasheet plots share."""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORE_LEAVES = ("abbisa_gm1", "abbisa_gm2", "abbisa_cmfb_g", "abbisa_cmfb_x", "abbisa_swcap")
FIGSIZE = (6.0, 3.5)
DPI = 100
MAX_BYTES = 80_000


def fail(message):
    sys.exit(f"error: {message}")


def bench_folder(run, bench):
    """The one folder of BENCH in a signoff sim --out folder (RUN/spec/BENCH/CORNER)."""
    run = Path(run).resolve()
    decks = sorted((run / "spec" / bench).glob("*/run.sp"))
    if not decks:
        fail(f"no {bench} run in {run} (signoff sim signoff/abbisa.toml {bench} --out {run})")
    if len(decks) > 1:
        fail(f"{run} holds {len(decks)} {bench} runs; give a folder of one corner")
    return decks[0].parent


def describe(folder):
    """Corner line of the deck and whether the core leaves ran from extraction or schematic."""
    deck = (folder / "run.sp").read_text().splitlines()
    corner = deck[0].lstrip("* ").removeprefix("run at ").strip() if deck else "?"
    cells = (folder / "cells.spice").read_text()
    drawn = [c for c in CORE_LEAVES if f"* {c}, extracted by Magic" in cells]
    if len(drawn) == len(CORE_LEAVES):
        source = "extracted core"
    elif not drawn:
        source = "schematic"
    else:
        source = "core partly extracted (" + ", ".join(drawn) + ")"
    return corner, source


def run_name(folder):
    """The --out folder as given under the project, e.g. build/sim/func_tt."""
    run = folder.parent.parent.parent
    try:
        return str(run.relative_to(ROOT))
    except ValueError:
        return str(run)


def footer(fig, text):
    fig.text(0.01, 0.01, text, fontsize=7, color="0.3", ha="left", va="bottom")


def run_args(doc, default_run, bench, out):
    """The command line of a plot of one signoff sim run: its bench folder, corner line,
    source (extracted or schematic) and the PNG to write."""
    p = argparse.ArgumentParser(description=doc.split("\n\n")[0])
    p.add_argument("run", nargs="?", default=default_run)
    p.add_argument("--out", default=str(out))
    a = p.parse_args()
    folder = bench_folder(a.run, bench)
    corner, source = describe(folder)
    return folder, corner, source, a.out


def finish(fig, lines, out, line_height=0.035):
    """Footer lines under the axes (each line_height of the figure), then save."""
    fig.tight_layout(rect=(0, line_height * len(lines), 1, 1))
    footer(fig, "\n".join(lines))
    save(fig, out)


def save(fig, out):
    fig.savefig(out, dpi=DPI)
    size = Path(out).stat().st_size
    if size > MAX_BYTES:
        fail(f"{out} is {size} bytes, over {MAX_BYTES}")
    print(f"wrote {out} ({size} bytes)")
