#!/usr/bin/env python3
import argparse
import concurrent.futures
import datetime
import math
import os
import re
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from crossings.run import limit_text, load  # noqa: E402

CONFIG = "tolerance/tolerance.toml"
PROJECT = "signoff/abbisa.toml"
OUT = "build/tolerance"
DECKS = "build/tolerance/decks"
DOC = "doc/tolerance.md"
JOBS = 2
PICKS = 3
SLACK_S = 600
PIN_TOLERANCE = 0.01          # printed pin current within 1 % of the set one

# the coherent tone above 1.6 kHz: thd20k's deck, edited exactly once each
COHERENT_SOURCE = "benches/thd20k.sp"
COHERENT_BENCH = "thd20k_11of128"
COHERENT_EDITS = [
    ("coherent tone 5/64*fs = 1562.5 Hz\n", "coherent tone 11/128*fs = 1718.75 Hz, 128 samples\n"),
    ("10 clock periods to settle, then 64 held samples", "10 clock periods to settle, then 128 held samples"),
    (".param fs=20e3 mode=0 amp=40n fin={5/64*fs}", ".param fs=20e3 mode=0 amp=40n fin={11/128*fs}"),
    (".tran 20n {74*tper}", ".tran 20n {138*tper}"),
]
COHERENT_POST = ("--samples 64 --cycles 5", "--samples 128 --cycles 11")
COHERENT_SAMPLES = 128

# mismatch: samples picked from the offset row's run at tt, rerun on thd20k's deck at ss
OFFSET_BENCH = "offset"
OFFSET_ROW = "offset"
OFFSET_CORNER = "tt"
PICK_FIGURE = "gcm_err0_mv"
MISMATCH_BENCH = "thd20k_mismatch"
MISMATCH_CORNER = "ss"
MISMATCH_ROW = "thd_20k"

# cases with one run each
CASES = [
    {"name": "thd_20k_iref_4n5", "row": "thd_20k", "bench": "thd20k", "corner": "ss",
     "at": {"iref_pin": 4.5e-9}, "label": "4.5 nA into iref"},
    {"name": "thd_20k_iref_5n5", "row": "thd_20k", "bench": "thd20k", "corner": "ss",
     "at": {"iref_pin": 5.5e-9}, "label": "5.5 nA into iref"},
    {"name": "power_iref_4n5", "row": "power", "bench": "power", "corner": "tt",
     "at": {"iref_pin": 4.5e-9}, "label": "4.5 nA into iref"},
    {"name": "power_iref_5n5", "row": "power", "bench": "power", "corner": "tt",
     "at": {"iref_pin": 5.5e-9}, "label": "5.5 nA into iref"},
    {"name": "thd_20k_1719hz", "row": "thd_20k", "bench": COHERENT_BENCH, "corner": "ss", "at": {},
     "label": "tone 11/128 fs = 1718.75 Hz, 128 samples"},
]
MISMATCH_CASES = [f"thd_20k_mismatch_{rank}" for rank in range(1, PICKS + 1)]

RESULT_LINE = re.compile(r"^(\S+) (\S+)((?: [A-Za-z_]\w*=\S+)*)( mismatch)?: (.*)$")
FIGURE = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


# CONFIGURATION

def locked_rows():
    project = load(PROJECT)
    return {row["name"]: dict(row, source=source) for source, data in project
            for row in data.get("spec", []) if source != PROJECT}


def check_configuration(config, project):
    problems = []
    for key in ("cell", "library", "models", "spice"):
        if config.get(key) != project.get(key):
            problems.append(f"[{key}] differs from {PROJECT}")
    if config.get("include") != project.get("include"):
        problems.append(f"it does not include the locked file that {PROJECT} includes")
    benches = {bench["name"]: bench for bench in project.get("bench", [])}
    own = {bench["name"]: bench for bench in config.get("bench", [])}
    copies = {"thd20k": "thd20k", "power": "power", OFFSET_BENCH: OFFSET_BENCH, MISMATCH_BENCH: "thd20k"}
    for name, original in copies.items():
        for key in ("deck", "post"):
            if name not in own or own[name].get(key) != benches.get(original, {}).get(key):
                problems.append(f"bench {name}: its {key} is not that of bench {original} in {PROJECT}")
    old, new = COHERENT_POST
    post = benches.get("thd20k", {}).get("post", "")
    if own.get(COHERENT_BENCH, {}).get("post") != post.replace(old, new) or old not in post:
        problems.append(f"bench {COHERENT_BENCH}: its post is not thd20k's with '{old}' made '{new}'")
    if own.get(COHERENT_BENCH, {}).get("deck") != f"{DECKS}/{COHERENT_BENCH}.sp":
        problems.append(f"bench {COHERENT_BENCH}: its deck is not {DECKS}/{COHERENT_BENCH}.sp")
    return problems


def coherent_deck():
    """thd20k's deck with the edits of COHERENT_EDITS; each must match exactly once."""
    text = (ROOT / COHERENT_SOURCE).read_text()
    for old, new in COHERENT_EDITS:
        count = text.count(old)
        if count != 1:
            raise ValueError(f"{COHERENT_SOURCE}: '{old.strip()}' found {count} times, expected once")
        text = text.replace(old, new)
    title, _, body = text.partition("\n")
    note = f"* Written by tolerance/run.py from {COHERENT_SOURCE}; do not edit.\n"
    path = ROOT / DECKS / f"{COHERENT_BENCH}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"{title}\n{note}{body}")
    return path


# PARSING

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def printed(text, name):
    """The one value printed as 'name = number' in a log."""
    values = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(values) != 1:
        raise ValueError(f"{name} printed {len(values)} times")
    value = float(values[0])
    if not math.isfinite(value):
        raise ValueError(f"{name} is {values[0]}")
    return value


def stopped(log):
    """The line where ngspice gave up on the analysis, or "".

    An aborted transient still runs the control block, and its measures keep old values, so a
    figure printed after such a line is not the sample's.
    """
    for line in log.splitlines():
        if re.search(r"(?i)timestep too small|simulation\(s\) aborted", line):
            return line.strip()
    return ""


def parameter(deck, name):
    """The last .param value of name in a deck, as ngspice takes it."""
    values = re.findall(rf"(?im)^\.param\b.*?\b{re.escape(name)}\s*=\s*(\S+)", deck)
    if not values:
        raise ValueError(f"no .param {name}")
    return spice_number(values[-1])


def deck_seed(deck):
    seeds = re.findall(r"(?im)^\.option\b.*\bseed=(\d+)", deck)
    if len(seeds) != 1:
        raise ValueError(f"{len(seeds)} .option seed lines")
    return int(seeds[0])


def mismatch_sections(deck):
    return re.findall(r"(?im)^\.lib\s+\S+\s+(\w+_mismatch)\s*$", deck)


def parse_summary(bench, corner, stdout):
    """Figures or reasons from the lines that signoff sim prints for each run."""
    results = {}
    voided = []
    errors = []
    for line in stdout.splitlines():
        if not line.strip() or line.startswith("Not a sign-off. ") or line.startswith("row "):
            continue
        match = RESULT_LINE.match(line)
        if not match or match.group(1) != bench or match.group(2) != corner:
            errors.append(f"unread line from signoff: {line.strip()}")
            continue
        figures = [FIGURE.match(pair) for pair in match.group(5).split(", ")]
        if all(figures):
            results.update({figure.group(1): figure.group(2) for figure in figures})
        else:
            voided.append(match.group(5).strip())
    return results, voided, errors


# SIMULATION

def signoff_sim(bench, corner, out, cores, timeout, at=None, samples=None, seed=0):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", str(cores), "--out", out]
    for name, value in (at or {}).items():
        command += ["--at", f"{name}={value:g}"]
    if samples is not None:
        command += ["--samples", str(samples)]
    if seed:
        command += ["--seed", str(seed)]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    process = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True, start_new_session=True)
    try:
        stdout, stderr = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        # ngspice runs under signoff in the same new session: end the whole group
        os.killpg(process.pid, signal.SIGKILL)
        stdout, stderr = process.communicate()
        stderr += f"\nno result within {timeout:.0f} s"
        returncode = None
    else:
        returncode = process.returncode
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "signoff.out").write_text(f"$ {' '.join(command)}\n{stdout}{stderr}")
    return {"command": command, "stdout": stdout, "stderr": stderr, "returncode": returncode, "out": out}


def failure_of(run):
    """Why a signoff sim call as a whole failed, or ""."""
    if run["returncode"] is None:
        return run["stderr"].strip().splitlines()[-1]
    if run["stderr"].strip():
        return run["stderr"].strip().splitlines()[-1]
    return ""


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def run_folders(out, bench):
    return sorted((ROOT / out / "spec" / bench).glob("*/run.sp"))


def timeout_of(config, bench, runs, cores):
    minutes = next(entry.get("minutes", 30) for entry in config["bench"] if entry["name"] == bench)
    return math.ceil(runs / cores) * minutes * 60 + SLACK_S


# CASES

def judge(row, value):
    met = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
    return "met" if met else "missed"


def single_case(case, config, rows):
    out = f"{OUT}/{case['name']}"
    row = rows[case["row"]]
    figure = row["figure"].split(".", 1)[1]
    entry = {"case": case, "row": row, "figure": figure, "value": None, "pin": None, "seed": "none",
             "out": out, "problems": []}
    run = signoff_sim(case["bench"], case["corner"], out, 1, timeout_of(config, case["bench"], 1, 1), at=case["at"])
    results, voided, errors = parse_summary(case["bench"], case["corner"], run["stdout"])
    entry["problems"] += [problem for problem in [failure_of(run)] + voided + errors if problem]
    folders = run_folders(out, case["bench"])
    if len(folders) != 1:
        entry["problems"].append(f"{len(folders)} run folders under {out}/spec/{case['bench']}")
    else:
        entry["out"] = shown(folders[0].parent)
        deck = folders[0].read_text()
        if mismatch_sections(deck):
            entry["problems"].append("the deck holds mismatch models")
        for name, value in case["at"].items():
            try:
                taken = parameter(deck, name)
            except ValueError as error:
                taken = None
                entry["problems"].append(f"deck: {error}")
            if taken is not None and not math.isclose(taken, value, rel_tol=1e-9):
                entry["problems"].append(f"the deck's last .param {name} is {taken:g}, not {value:g}")
    # signoff sim exits with 1 when a locked row it judged was missed; that is a figure, not a failure
    missed = re.search(rf"(?m)^row {re.escape(case['row'])}, missed", run["stdout"])
    if run["returncode"] not in (0, None) and not (run["returncode"] == 1 and missed) and not entry["problems"]:
        entry["problems"].append(f"signoff sim exited with {run['returncode']}")
    read_figures(entry, results)
    if case["bench"] == COHERENT_BENCH and "n_samples" in results and float(results["n_samples"]) != COHERENT_SAMPLES:
        entry["problems"].append(f"the record held {results['n_samples']} samples, not {COHERENT_SAMPLES}")
    return entry


def read_figures(entry, results):
    for name, key in ((entry["figure"], "value"), ("iref_pin_na", "pin")):
        if name not in results:
            entry["problems"].append(f"no {name} printed")
            continue
        try:
            entry[key] = float(results[name])
        except ValueError:
            entry["problems"].append(f"{name} is not a number: {results[name]}")
    expected = entry["case"].get("at", {}).get("iref_pin")
    if expected and entry["pin"] is not None and abs(entry["pin"] * 1e-9 - expected) > PIN_TOLERANCE * expected:
        entry["problems"].append(f"the pin took {entry['pin']:.4g} nA, not {expected * 1e9:g} nA")


def read_offset(out, config, rows):
    """Each sample's seed and figure from an offset run at tt, and what is wrong with the run."""
    offset = {"out": out, "samples": [], "problems": []}
    folders = run_folders(out, OFFSET_BENCH)
    if not folders:
        offset["problems"].append(f"no run folders under {out}/spec/{OFFSET_BENCH}")
        return offset
    for path in folders:
        sample = {"folder": shown(path.parent), "seed": None, "value": None, "problem": ""}
        try:
            deck = path.read_text()
            sample["seed"] = deck_seed(deck)
            sections = mismatch_sections(deck)
            if f"mos_{OFFSET_CORNER}_mismatch" not in sections:
                raise ValueError(f"the deck has no mos_{OFFSET_CORNER}_mismatch section")
            log = (path.parent / "run.log").read_text(errors="replace")
            stop = stopped(log)
            if stop:
                raise ValueError(f"the transient stopped early ({stop})")
            sample["value"] = printed(log, PICK_FIGURE)
        except (OSError, ValueError) as error:
            sample["problem"] = str(error)
        offset["samples"].append(sample)
    count = len(offset["samples"])
    wanted = rows[OFFSET_ROW].get("samples")
    if count != wanted:
        offset["problems"].append(f"the offset run drew {count} samples, not the offset row's {wanted}")
    # the row has a value only when every sample ran cleanly
    values = ROOT / out / "spec" / "values.csv"
    text = values.read_text() if values.exists() else ""
    if not re.search(rf'(?m)^{OFFSET_ROW},(?:"[^"]*|[^",]*)\bof {count} samples"?,', text):
        offset["problems"].append(f"signoff gave the {OFFSET_ROW} row no value in {out}/spec/values.csv, "
                                  "so a sample failed and may hide a larger error")
    broken = [f"seed {sample['seed']}: {sample['problem']}" for sample in offset["samples"] if sample["problem"]]
    if broken:
        offset["problems"].append("samples with no figure: " + "; ".join(broken))
    return offset


def pick(samples, count=PICKS):
    usable = [sample for sample in samples if sample["value"] is not None]
    return sorted(usable, key=lambda sample: -abs(sample["value"]))[:count]


def mismatch_cases(picks, offset, config, rows, cores):
    """Rerun the picked samples at ss; signoff draws sample i of a call with seed base + i + 1."""
    out = f"{OUT}/{MISMATCH_BENCH}_{MISMATCH_CORNER}"
    row = rows[MISMATCH_ROW]
    figure = row["figure"].split(".", 1)[1]
    entries = []
    for rank, sample in enumerate(picks, 1):
        entries.append({"case": {"name": MISMATCH_CASES[rank - 1], "bench": MISMATCH_BENCH, "corner": MISMATCH_CORNER,
                                 "label": f"mismatch, {RANKS[rank]} G CM error "
                                          f"({sample['value']:+.3g} mV at {OFFSET_CORNER})"},
                        "row": row, "figure": figure, "value": None, "pin": None, "seed": sample["seed"],
                        "out": out, "problems": list(offset["problems"])})
    if not picks:
        return [], {"out": out, "others": []}
    bases = {(sample["seed"] - 1) // 10_000 for sample in picks}
    if len(bases) != 1:
        for entry in entries:
            entry["problems"].append(f"the picked seeds come from several draws: {sorted(bases)}")
        return entries, {"out": out, "others": []}
    base = bases.pop()
    count = max(2, max(sample["seed"] - base * 10_000 for sample in picks))
    run = signoff_sim(MISMATCH_BENCH, MISMATCH_CORNER, out, cores, timeout_of(config, MISMATCH_BENCH, count, cores),
                      samples=count, seed=base)
    whole = failure_of(run)
    _, voided, errors = parse_summary(MISMATCH_BENCH, MISMATCH_CORNER, run["stdout"])
    found = {}
    for path in run_folders(out, MISMATCH_BENCH):
        try:
            found[deck_seed(path.read_text())] = path.parent
        except ValueError:
            continue
    for entry in entries:
        entry["problems"] += [problem for problem in [whole] + errors if problem]
        folder = found.get(entry["seed"])
        if folder is None:
            entry["problems"].append(f"no run with seed {entry['seed']} under {out}")
            continue
        entry["out"] = shown(folder)
        deck = (folder / "run.sp").read_text()
        if f"mos_{MISMATCH_CORNER}_mismatch" not in mismatch_sections(deck):
            entry["problems"].append(f"the deck has no mos_{MISMATCH_CORNER}_mismatch section")
        results = sample_figures(folder)
        if not results and voided:
            entry["problems"].append(f"no figures; signoff: {voided[0]}")
        read_figures(entry, results)
    picked = {entry["seed"] for entry in entries}
    others = []
    for seed, folder in sorted(found.items()):
        if seed not in picked:
            others.append((seed, sample_figures(folder).get(figure)))
    return entries, {"out": out, "others": others, "count": count, "base": base}


def sample_figures(folder):
    """The figures of one sample's run: the deck's echoes and the post's lines."""
    results = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if path.exists():
            for match in re.finditer(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", path.read_text(errors="replace")):
                results[match.group(1)] = match.group(2)
    return results


RANKS = {1: "largest", 2: "second largest", 3: "third largest"}


# SCHEDULING

def run_tasks(tasks, jobs):
    """Start each task, in order, once its cores are free; a task never takes more than jobs cores."""
    results = {}
    waiting = list(tasks)
    free = jobs
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, len(tasks))) as pool:
        running = {}
        while waiting or running:
            for task in list(waiting):
                cores = min(task["cores"], jobs)
                if cores <= free:
                    free -= cores
                    running[pool.submit(task["run"], cores)] = (task, cores)
                    waiting.remove(task)
            done, _ = concurrent.futures.wait(running, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in done:
                task, cores = running.pop(future)
                free += cores
                try:
                    results[task["name"]] = future.result()
                except Exception as error:
                    results[task["name"]] = error
                print(f"{task['name']}: done", flush=True)
    return results


# NETLISTS

def netlist_sources(outs):
    defined = {}
    sources = {}
    for out in outs:
        for cells in sorted((ROOT / out).rglob("cells.spice")):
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
                    for name in defined[path]:
                        sources.setdefault(name, set()).add(os.path.relpath(path, ROOT))
    return sources


def run_name():
    git = ["git", "--no-optional-locks", "-C", str(ROOT)]
    try:
        commit = subprocess.run(git + ["rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(git + ["status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                 text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "on a tree whose commit could not be read"
    return f"on commit {commit}" + (" with uncommitted changes" if changed else "")


# DOCUMENT

def status_of(entry):
    if entry.get("left_out"):
        return "not run (left out by --cases)"
    if entry["problems"]:
        return "failed: " + "; ".join(dict.fromkeys(entry["problems"]))
    return judge(entry["row"], entry["value"])


def number(value, digits=5):
    return "" if value is None else f"{value:.{digits}g}"


def write_doc(path, entries, offset, mismatch, outs, started, finished, command):
    sources = netlist_sources(outs)
    extracted = sorted(name for name, found in sources.items() if "extracted layout" in found)
    schematic = sorted(name for name, found in sources.items() if "extracted layout" not in found)
    lines = [
        f"Generated by tolerance/run.py from the run of `{command}` on {started:%Y-%m-%d}, "
        f"{started:%H:%M}-{finished:%H:%M}, {run_name()} (run folders under {OUT}). "
        f"The figures come from the netlists that {PROJECT} simulates, as each run's cells.spice shows: "
        f"the extracted layout for {', '.join(extracted) or 'no leaf'}, "
        f"and the schematic for {', '.join(schematic) or 'no leaf'}.",
        "",
        "# Reference tolerance and mismatch",
        "",
        "We ran the binding THD row at 20 kS/s (thd_20k) at ss, where its margin is least, and the power "
        "row at tt, with the reference into the pin 10 % below and above its nominal 5.0 nA. We also ran "
        "thd_20k at ss under the three mismatch samples whose G common mode lies furthest from vref_g, "
        "and at a coherent tone just above 1.6 kHz. Every run is one `signoff sim` on "
        f"{CONFIG}, whose corners and rows come from the locked file, and each figure is judged "
        "against its locked row. A run that did not simulate, printed no figure, or whose deck did not "
        "hold the condition of its case stands as failed with its reason.",
        "",
        "| Case | Row | Limit | Figure | Value | Corner | iref_pin_na | Mismatch seed | Status | Run folder |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for entry in entries:
        lines.append(f"| {entry['case']['label']} | {entry['row']['name']} | {limit_text(entry['row'])} | "
                     f"{entry['figure']} | {number(entry['value'])} | {entry['case']['corner']} | "
                     f"{number(entry['pin'])} | {entry['seed']} | {status_of(entry)} | {entry['out']} |")
    lines += [
        "",
        "## Reference current",
        "",
        "The benches feed iref from one source model whose current is the fixture's parameter iref_pin "
        "(5.0 nA), and the load's reference from the same parameter. Each case sets it with "
        "`--at iref_pin=VALUE`, which signoff writes as the deck's last `.param iref_pin`. The script "
        "reads that line back from the run's deck, and the table gives the pin current that the bench "
        f"printed (iref_pin_na). A case whose pin current is more than {PIN_TOLERANCE:.0%} off the set "
        "value fails.",
        "",
        "## Mismatch samples",
        "",
    ]
    lines += mismatch_text(offset, mismatch)
    lines += [
        "",
        "## Coherent tone above 1.6 kHz",
        "",
        "The THD row's bench holds 64 samples of a tone at 5/64 fs = 1562.5 Hz. The nearest coherent "
        "tone above 1.6 kHz on 64 samples would be 6/64 fs = 1875 Hz, but 6 shares the factor 2 with 64, "
        "so the record repeats after 32 samples and holds only 32 distinct phases. The next coprime "
        "choice, 7/64 fs = 2187.5 Hz, lies further above, and THD from the tracking lag rises about 6 dB "
        "an octave of tone frequency. We took 11/128 fs = 1718.75 Hz on 128 samples "
        f"instead. The script writes {DECKS}/{COHERENT_BENCH}.sp from {COHERENT_SOURCE} with these edits, "
        "each of which must match exactly once:",
        "",
    ]
    lines += [f"- `{old.strip()}` becomes `{new.strip()}`" for old, new in COHERENT_EDITS]
    lines += [
        "",
        f"The post command is thd20k's with `{COHERENT_POST[0]}` made `{COHERENT_POST[1]}`, so the record "
        f"is read after the same 10 settling periods, and the case fails unless it held {COHERENT_SAMPLES} samples.",
        "",
    ]
    (ROOT / path).parent.mkdir(parents=True, exist_ok=True)
    (ROOT / path).write_text("\n".join(lines))


def mismatch_text(offset, mismatch):
    if offset is None:
        return ["The mismatch cases were left out by --cases."]
    lines = [
        f"signoff draws the mismatch of a run from the kit's `_mismatch` model sections with `.option seed=N` "
        f"in the deck's header. In one `signoff sim` call, sample i (from 0) gets seed 10000 S + i + 1, where "
        f"S is the call's --seed (0 unless given), so a sample is named by its seed alone. We ran the "
        f"{OFFSET_ROW} row's samples at {OFFSET_CORNER} ({offset['out']}), read {PICK_FIGURE} (G's common "
        f"mode less vref_g at zero input) from each sample's log, and took the three largest in magnitude:",
        "",
        f"| Rank | Seed | {PICK_FIGURE} at {OFFSET_CORNER} | Run folder |",
        "|---|---|---|---|",
    ]
    picks = pick(offset["samples"])
    for rank, sample in enumerate(picks, 1):
        lines.append(f"| {rank} | {sample['seed']} | {number(sample['value'], 4)} | {sample['folder']} |")
    rest = [abs(sample["value"]) for sample in offset["samples"] if sample["value"] is not None and sample not in picks]
    lines.append("")
    if rest:
        lines.append(f"The other {len(rest)} sample{'s' * (len(rest) > 1)} lay within +-{max(rest):.3g} mV.")
    if offset["problems"]:
        lines.append("The offset run is not clean: " + "; ".join(offset["problems"]) + ".")
    if mismatch.get("count"):
        lines += [
            "",
            f"signoff has no way to run one chosen sample alone: a call with `--samples N` runs the samples "
            f"with seeds 10000 S + 1 to 10000 S + N. So the picked seeds were rerun at {MISMATCH_CORNER} as "
            f"samples 1 to {mismatch['count']} of one call (`--samples {mismatch['count']}"
            f"{' --seed ' + str(mismatch['base']) if mismatch['base'] else ''}`, {mismatch['out']}), "
            f"and the other samples of that call ran too. The kit's `_mismatch` sections of every corner include "
            f"the same mismatch files, and the offset and THD decks instantiate the same devices in the same "
            f"order, so a seed draws the same mismatch at {MISMATCH_CORNER} as at {OFFSET_CORNER}. The script checks in each "
            f"picked run's deck that it holds the mos_{MISMATCH_CORNER}_mismatch section and the seed of its row.",
        ]
        others = [(seed, value) for seed, value in mismatch["others"]]
        if others:
            shown = ", ".join(f"{seed}: {value if value is not None else 'no figure'}" for seed, value in others)
            lines.append("")
            lines.append(f"THD (dBc) of the other samples of that call, by seed, not judged here: {shown}.")
    return lines


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(prog="tolerance/run.py")
    parser.add_argument("-j", "--jobs", type=int, default=JOBS, help="ngspice runs at once, one thread each")
    parser.add_argument("--offset-run", help="an offset run folder at tt to pick the samples from, instead of a new run")
    parser.add_argument("--offset-samples", type=int, help="samples of a new offset run (default: the row's)")
    parser.add_argument("--cases", help="run only these cases, with commas between them (mismatch for the three mismatch cases)")
    parser.add_argument("--doc", default=DOC, help=f"the table to write (default {DOC})")
    args = parser.parse_args(argv)
    jobs = max(1, args.jobs)

    config = dict(load(CONFIG))[CONFIG]
    project = dict(load(PROJECT))[PROJECT]
    problems = check_configuration(config, project)
    if problems:
        for problem in problems:
            print(f"error: {CONFIG}: {problem}", file=sys.stderr)
        return 2
    rows = locked_rows()
    known = [case["name"] for case in CASES] + ["mismatch"]
    chosen = args.cases.split(",") if args.cases else known
    if unknown := [name for name in chosen if name not in known]:
        print(f"error: no case {', '.join(unknown)}; there are {', '.join(known)}", file=sys.stderr)
        return 2

    started = datetime.datetime.now()
    entries = {}
    failed_setup = []
    try:
        coherent_deck()
    except ValueError as error:
        failed_setup.append(str(error))

    # offset samples first: the mismatch cases need the picks
    offset = None
    picks = []
    if "mismatch" in chosen:
        whole = ""
        if args.offset_run:
            offset_out = shown(args.offset_run)
        else:
            offset_out = f"{OUT}/{OFFSET_BENCH}_{OFFSET_CORNER}"
            count = args.offset_samples or rows[OFFSET_ROW]["samples"]
            try:
                whole = failure_of(signoff_sim(OFFSET_BENCH, OFFSET_CORNER, offset_out, jobs,
                                               timeout_of(config, OFFSET_BENCH, count, jobs), samples=count))
            except OSError as error:
                whole = f"signoff sim did not start: {error}"
        offset = read_offset(offset_out, config, rows)
        if whole:
            offset["problems"].append(whole)
        picks = pick(offset["samples"])
        print(f"{OFFSET_BENCH} {OFFSET_CORNER}: seeds " + ", ".join(f"{sample['seed']} ({sample['value']:+.3g} mV)" for sample in picks),
              flush=True)

    tasks = []
    mismatch = {"out": f"{OUT}/{MISMATCH_BENCH}_{MISMATCH_CORNER}", "others": []}
    if "mismatch" in chosen:
        # with four jobs or more, one slot runs the other cases while the rest run the samples
        tasks.append({"name": "mismatch", "cores": jobs - 1 if jobs >= 4 else jobs,
                      "run": lambda cores: mismatch_cases(picks, offset, config, rows, cores)})
    for case in CASES:
        if case["name"] in chosen:
            if case["bench"] == COHERENT_BENCH and failed_setup:
                entries[case["name"]] = dict(empty_entry(case, rows), problems=failed_setup)
                continue
            tasks.append({"name": case["name"], "cores": 1,
                          "run": lambda cores, case=case: single_case(case, config, rows)})
    results = run_tasks(tasks, jobs)
    finished = datetime.datetime.now()

    crashed = {name: f"the script failed: {error!r}" for name, error in results.items() if isinstance(error, Exception)}
    if "mismatch" in crashed:
        for name in MISMATCH_CASES:
            entries[name] = missing_pick(name, rows, offset)
            entries[name]["problems"].append(crashed["mismatch"])
    elif "mismatch" in results:
        found, mismatch = results["mismatch"]
        entries.update({entry["case"]["name"]: entry for entry in found})
    for case in CASES:
        if case["name"] in crashed:
            entries[case["name"]] = dict(empty_entry(case, rows), problems=[crashed[case["name"]]])
        elif case["name"] in results:
            entries[case["name"]] = results[case["name"]]
    ordered = []
    for case in CASES[:2] + [{"name": name} for name in MISMATCH_CASES] + CASES[2:]:
        if case["name"] in entries:
            ordered.append(entries[case["name"]])
        elif case["name"] in MISMATCH_CASES:
            ordered.append(dict(missing_pick(case["name"], rows, offset), left_out=offset is None))
        else:
            ordered.append(dict(empty_entry(case, rows), left_out=True))
    outs = [entry["out"] for entry in ordered if entry["out"]] + ([offset["out"]] if offset else [])
    command = " ".join(["python3 tolerance/run.py", *(sys.argv[1:] if argv is None else argv)])
    write_doc(args.doc, ordered, offset, mismatch, outs, started, finished, command)

    failed = [entry for entry in ordered if status_of(entry).startswith("failed")]
    for entry in ordered:
        print(f"{entry['case']['name']}: {number(entry['value'])} {status_of(entry)}")
    print(f"wrote {args.doc}" + (f": {len(failed)} cases failed" if failed else ""))
    return 1 if failed else 0


def empty_entry(case, rows):
    row = rows[case["row"]]
    return {"case": case, "row": row, "figure": row["figure"].split(".", 1)[1], "value": None, "pin": None,
            "seed": "none", "out": "", "problems": []}


def missing_pick(name, rows, offset):
    row = rows[MISMATCH_ROW]
    rank = MISMATCH_CASES.index(name) + 1
    problems = list(offset["problems"]) if offset else []
    if offset is not None:
        problems.append(f"the offset run gave no sample of the {RANKS[rank]} error")
    return {"case": {"name": name, "bench": MISMATCH_BENCH, "corner": MISMATCH_CORNER,
                     "label": f"mismatch, {RANKS[rank]} G CM error"},
            "row": row, "figure": row["figure"].split(".", 1)[1], "value": None, "pin": None, "seed": "",
            "out": "", "problems": problems}


if __name__ == "__main__":
    sys.exit(main())
