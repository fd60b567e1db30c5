#!/usr/bin/env python3
import concurrent.futures
import datetime
import os
import re
import signal
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
PROJECT = "signoff/abbisa.toml"
BLOCKS = "signoff/core.toml"
BLOCK_DECKS = "benches/blocks"
OUT = "build/crossings"
DOC = "doc/crossings.md"
JOBS = 6
TIMEOUT_S = 3900   # above the 60 minutes that crossings.toml gives thd20k

# rows each bench must find
EXPECTED_ROWS = {
    "gm1": ["gm1_gm"],
    "swcap": ["swcap_charge"],
    "cmfb_g": ["cmfb_g_range"],
    "cmfb_x": ["cmfb_x_hold"],
    "gm2": ["gm2_iq"],
    "stb": ["pm_loop", "pm_loop_fs"],
    "thd20k": ["thd_20k"],
}

# budgets of the two blocks with no row of their own
BUDGETS = [
    {"name": "non-overlap, phi2 fall to phi1 rise", "figure": "clkgen.nov_rise_ns", "min": 2, "max": 20, "unit": "ns"},
    {"name": "non-overlap, phi1 fall to phi2 rise", "figure": "clkgen.nov_fall_ns", "min": 2, "max": 20, "unit": "ns"},
    {"name": "phi1e falls before phi1", "figure": "clkgen.early_ns", "min": 1, "unit": "ns"},
    {"name": "bias current besides iref, mode 0", "figure": "bias.ibias_na", "max": 15, "unit": "nA"},
]
BUDGET_SOURCE = "budget of the block"

RESULT_LINE = re.compile(r"^(\S+) (\S+)((?: [A-Za-z_]\w*=\S+)*): (.*)$")
FIGURE = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")
NOT_SIGNOFF = re.compile(r"^Not a sign-off\. ")
ROW_LINE = re.compile(r"^row \S+, ")


def load(path):
    with open(ROOT / path, "rb") as handle:
        data = tomllib.load(handle)
    included = data.get("include", [])
    if isinstance(included, str):
        included = [included]
    chain = []
    for name in included:
        chain += load(name)
    return chain + [(path, data)]


def rows_of(path):
    rows = []
    for source, data in load(path):
        for row in data.get("spec", []):
            rows.append(dict(row, source=source))
    return rows


def limit_text(row):
    unit = " " + row["unit"] if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) + unit


# CONFIGURATION

def check_configuration(config):
    project = dict(load(PROJECT))[PROJECT]
    blocks = dict(load(BLOCKS))[BLOCKS]
    problems = []
    for key in ("cell", "library", "models"):
        if config.get(key) != project.get(key):
            problems.append(f"[{key}] differs from {PROJECT}")
    spice = config.get("spice", {})
    if spice.get("options") != project.get("spice", {}).get("options"):
        problems.append(f"spice.options differs from {PROJECT}")
    wanted = project.get("spice", {}).get("include", []) + blocks.get("spice", {}).get("include", [])
    if spice.get("include", []) != wanted:
        problems.append(f"spice.include is not that of {PROJECT} and {BLOCKS}: {wanted}")
    if "include" in config:
        problems.append("it includes another file, whose corners would be added")
    return problems


# SIMULATION

def at_values(rows):
    values = {}
    for row in rows:
        for name, given in row.get("at", {}).items():
            given = given if isinstance(given, list) else [given]
            values.setdefault(name, [])
            values[name] += [value for value in given if value not in values[name]]
    return values


def simulate(bench, corner, at):
    out = f"{OUT}/{bench}_{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", out]
    for name, values in at.items():
        command += ["--at", f"{name}={','.join(f'{value:g}' for value in values)}"]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    process = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True, start_new_session=True)
    try:
        stdout, stderr = process.communicate(timeout=TIMEOUT_S)
        (ROOT / out).mkdir(parents=True, exist_ok=True)
        (ROOT / out / "signoff.out").write_text(stdout + stderr)
    except subprocess.TimeoutExpired:
        # ngspice runs under signoff in the same new session: end the whole group
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        return {"out": out, "error": f"no result within {TIMEOUT_S} s", "voided": {}, "results": {}}
    return dict(parse(bench, corner, stdout, stderr, process.returncode), out=out)


def parse(bench, corner, stdout, stderr, returncode):
    results = {}
    voided = {}
    errors = []
    for line in stdout.splitlines():
        if not line.strip() or NOT_SIGNOFF.match(line) or ROW_LINE.match(line):
            continue
        match = RESULT_LINE.match(line)
        if not match or match.group(1) != bench or match.group(2) != corner:
            errors.append(f"unread line from signoff: {line.strip()}")
            continue
        where = tuple(sorted((name, float(value)) for name, value in
                             (pair.split("=") for pair in match.group(3).split())))
        figures = [FIGURE.match(pair) for pair in match.group(4).split(", ")]
        if all(figures):
            results[where] = {figure.group(1): figure.group(2) for figure in figures}
        else:
            voided[where] = match.group(4).strip()
    if stderr.strip():
        errors.append(stderr.strip().splitlines()[-1])
    if returncode != 0 and not voided:
        errors.append(f"signoff sim exited with {returncode}")
    if not results and not voided and not errors:
        errors.append("signoff printed no result line")
    return {"error": "; ".join(errors), "voided": voided, "results": results}


# JUDGEMENT

def number_range(text):
    ends = text.split("..")
    try:
        return [float(end) for end in ends]
    except ValueError:
        return None


def judge(row, text):
    values = number_range(text)
    if values is None or any(value != value for value in values):
        return False, f"not a number: {text}"
    low, high = min(values), max(values)
    met = ("min" not in row or low >= row["min"]) and ("max" not in row or high <= row["max"])
    return met, ""


def combinations(row):
    at = row.get("at", {})
    combos = [()]
    for name, values in at.items():
        values = values if isinstance(values, list) else [values]
        combos = [combo + ((name, float(value)),) for combo in combos for value in values]
    return [tuple(sorted(combo)) for combo in combos]


def entries(rows, missing, run):
    found = []
    for row in rows:
        figure = row["figure"].split(".", 1)[1]
        for where in combinations(row):
            label = figure + "".join(f", {name}={value:g}" for name, value in where)
            entry = {"row": row, "label": label, "value": "", "status": ""}
            text = run["results"].get(where, {}).get(figure)
            if run["error"]:
                entry["value"] = text or ""
                entry["status"] = f"failed: {run['error']}"
            elif text is None:
                reason = run["voided"].get(where) or f"the bench printed no {figure}"
                entry["status"] = f"failed: {reason}"
            else:
                entry["value"] = text
                met, problem = judge(row, text)
                if problem:
                    entry["status"] = f"failed: {problem}"
                elif met:
                    entry["status"] = "met (stretch)" if row.get("stretch") else "met"
                else:
                    entry["status"] = "missed (stretch)" if row.get("stretch") else "missed"
            found.append(entry)
    reasons = [f"no row {name} in {source}" for name, source in missing]
    if not rows and not missing:
        reasons.append("no limit to judge its figures by")
    if reasons:
        outcome = run["error"] or "; ".join(run["voided"].values()) or "simulated, " + ", ".join(
            f"{name}={value}" for results in run["results"].values() for name, value in results.items())
        found.append({"row": None, "label": "", "value": "",
                      "status": f"failed: {'; '.join(reasons)} ({outcome})"})
    return found


# NETLISTS

def netlist_sources(runs):
    defined = {}
    sources = {}
    for run in runs:
        for cells in sorted((ROOT / run["out"]).glob("spec/*/*/cells.spice")):
            for line in cells.read_text().splitlines():
                extracted = re.match(r"^\* (\S+), extracted by", line)
                included = re.match(r'^\.include "?([^"]+)"?', line)
                if extracted:
                    sources.setdefault(extracted.group(1), set()).add("extracted layout")
                elif included:
                    path = included.group(1)
                    if path not in defined:
                        text = Path(path).read_text() if Path(path).exists() else ""
                        defined[path] = re.findall(r"^\.subckt (\S+)", text, re.M | re.I)
                    relative = os.path.relpath(path, ROOT)
                    for name in defined[path]:
                        sources.setdefault(name, set()).add(relative)
    return sources


def run_name():
    git = ["git", "--no-optional-locks", "-C", str(ROOT)]
    try:
        commit = subprocess.run(git + ["rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(git + ["status", "--porcelain"], capture_output=True,
                                 text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "on a tree whose commit could not be read"
    return f"on commit {commit}" + (" with uncommitted changes" if changed else "")


# DOCUMENT

def write_doc(config, benches, judged, sources, started, finished, missing_decks):
    project = dict(load(PROJECT))[PROJECT]
    layout_keys = [cell["name"] for cell in project.get("cell", []) if "layout" in cell]
    extracted = sorted(name for name, found in sources.items() if "extracted layout" in found)
    schematic = sorted(name for name, found in sources.items() if "extracted layout" not in found)
    lines = []
    lines.append(
        f"Generated by crossings/run.py from the run of `make crossings` on {started:%Y-%m-%d}, "
        f"{started:%H:%M}-{finished:%H:%M}, {run_name()} (run folders {OUT}/BENCH_CROSSING). "
        f"The figures come from the netlists that {PROJECT} simulates, as each run's cells.spice shows: "
        f"the extracted layout for {', '.join(extracted) or 'no leaf'}, "
        f"and the schematic for {', '.join(schematic) or 'no leaf'}.")
    lines.append("")
    lines.append("# Block benches at the crossings")
    lines.append("")
    lines.append(
        "We ran each block's shortest bench, and two benches of the whole cell, the sampling-loop "
        "bench (stb) in both modes and the 20 kS/s THD bench (thd20k), once at the crossings below, "
        f"outside CI, with `signoff sim` on {CONFIG}. Each figure is judged against the row the "
        f"project already has for it ({BLOCKS} for the leaves, {PROJECT} and its locked file for stb "
        "and thd20k) or, for the bias block and "
        "the clock generator, against the block's budget. A run that did not simulate, or printed no "
        "figure, stands as failed with its reason.")
    unlike = sorted(set(layout_keys) & set(schematic))
    if unlike:
        lines.append("")
        lines.append(
            f"Note that {PROJECT} gives {', '.join(unlike)} a layout key, yet these runs included "
            "their netlist key, the schematic netlist, so none of these figures comes from their "
            "extracted layout.")
    lines.append("")
    lines.append("| Crossing | MOS | vdd (V) | Temperature (C) | Passives (res, cap, hbt) |")
    lines.append("|---|---|---|---|---|")
    for corner in config["corner"]:
        passives = ", ".join(dict.fromkeys(corner.get(key, "typical") for key in ("res", "cap", "hbt")))
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | "
                     f"{corner['temp']:g} | {passives} |")
    lines.append("")
    lines.append(
        "The crossings of supply and temperature keep the passives of the locked corner of their "
        "MOS process (ss with wcs, ff with bcs, typical otherwise), so each moves one range against "
        "a locked corner. ff_wcs and ss_bcs cross the passives against the transistors.")

    for bench in benches:
        lines.append("")
        lines.append(f"## {bench['name']}")
        lines.append("")
        judged_rows = {}
        for corner in config["corner"]:
            for entry in judged[bench["name"], corner["name"]]:
                if entry["row"]:
                    judged_rows[entry["row"]["name"]] = entry["row"]
        limits = [f"{row['figure'].split('.', 1)[1]} {limit_text(row)} "
                  f"({row['name'] if row['source'] != BUDGET_SOURCE else 'the block budget'}"
                  f"{', ' + row['source'] if row['source'] != BUDGET_SOURCE else ''}"
                  f"{', stretch' if row.get('stretch') else ''})" for row in judged_rows.values()]
        lines.append(f"Deck {bench['deck']}. " + (f"Limits: {'; '.join(limits)}." if limits else "No limit."))
        lines.append("")
        lines.append("| Crossing | Figure | Value | Limit | Status |")
        lines.append("|---|---|---|---|---|")
        for corner in config["corner"]:
            for entry in judged[bench["name"], corner["name"]]:
                limit = limit_text(entry["row"]) if entry["row"] else ""
                lines.append(f"| {corner['name']} | {entry['label']} | {entry['value']} | {limit} | "
                             f"{entry['status']} |")

    lines.append("")
    lines.append("## Misses")
    lines.append("")
    misses = [(bench, corner, entry) for (bench, corner), found in judged.items()
              for entry in found if not entry["status"].startswith("met")]
    for deck in missing_decks:
        lines.append(f"- {deck}: a block bench with no [[bench]] in {CONFIG}, so it was not run.")
    grouped = {}
    for bench, corner, entry in misses:
        if entry["status"].startswith("failed"):
            grouped.setdefault((bench, corner, entry["status"]), []).append(entry)
        else:
            grouped[bench, corner, id(entry)] = [entry]
    for (bench, corner, _), group in grouped.items():
        status = group[0]["status"]
        named = [entry for entry in group if entry["row"]]
        if status.startswith("failed") and named:
            figures = " and ".join(f"{entry['label']} ({entry['row']['name']}, {limit_text(entry['row'])})"
                                   for entry in named)
            lines.append(f"- {bench} at {corner}: no value judged for {figures}; {status}.")
        elif status.startswith("failed"):
            lines.append(f"- {bench} at {corner}: {status}.")
        else:
            entry = group[0]
            stretch = ", stretch" if entry["row"].get("stretch") else ""
            lines.append(f"- {bench} at {corner}: {entry['label']} = {entry['value']}, limit "
                         f"{limit_text(entry['row'])} ({entry['row']['name']}{stretch}).")
    if not misses and not missing_decks:
        lines.append("Every figure met its limit at every crossing.")
    (ROOT / DOC).write_text("\n".join(lines) + "\n")
    return misses


def main():
    config = tomllib.loads((ROOT / CONFIG).read_text())
    problems = check_configuration(config)
    if problems:
        for problem in problems:
            print(f"error: {CONFIG}: {problem}", file=sys.stderr)
        return 2

    rows = rows_of(PROJECT) + rows_of(BLOCKS) + [dict(row, source=BUDGET_SOURCE) for row in BUDGETS]
    benches = config["bench"]
    listed = {os.path.normpath(bench["deck"]) for bench in benches}
    missing_decks = sorted(str(path.relative_to(ROOT)) for path in (ROOT / BLOCK_DECKS).glob("*.sp")
                           if str(path.relative_to(ROOT)) not in listed)

    bench_rows = {}
    missing_rows = {}
    for bench in benches:
        name = bench["name"]
        bench_rows[name] = [row for row in rows if row["figure"].split(".", 1)[0] == name]
        names = {row["name"] for row in bench_rows[name]}
        source = BLOCKS if bench["deck"].startswith(BLOCK_DECKS) else PROJECT
        missing_rows[name] = [(wanted, source) for wanted in EXPECTED_ROWS.get(name, []) if wanted not in names]

    started = datetime.datetime.now()
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        for bench in benches:
            for corner in config["corner"]:
                key = bench["name"], corner["name"]
                jobs[key] = pool.submit(simulate, bench["name"], corner["name"], at_values(bench_rows[bench["name"]]))
        runs = {}
        for key, job in jobs.items():
            runs[key] = job.result()
            problems = [runs[key]["error"]] + list(runs[key]["voided"].values())
            print(f"{key[0]} {key[1]}: " + ("; ".join(filter(None, problems)) or "simulated"), flush=True)
    finished = datetime.datetime.now()

    judged = {key: entries(bench_rows[key[0]], missing_rows[key[0]], run) for key, run in runs.items()}
    misses = write_doc(config, benches, judged, netlist_sources(runs.values()), started, finished,
                       missing_decks)
    for bench, corner, entry in misses:
        print(f"miss: {bench} {corner} {entry['label']} {entry['value']} {entry['status']}")
    failed = missing_decks or any(entry["status"].startswith("failed") for _, _, entry in misses)
    print(f"wrote {DOC}: {len(misses)} misses" + (", some runs or figures failed" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
