"""Command bench `model`: block simulations at one corner, the fit, the model, its figures.

    python3 -m model.bench

Run by the sign-off from the project's root with SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_CORNER and SIGNOFF_TEMP set. Every deck is written into its own
folder under SIGNOFF_DIR with the corner's header and netlist included, and run by
ngspice there. The transistor record (thd20k's deck on a shorter coherent record) runs
beside the block decks, so at most two simulations run at once. It runs at the corners in
TRANSISTOR_CORNERS only, those where the row model_thd is judged (tt); elsewhere the bench
gives the model's figures alone.

Prints thd_delta_db (model THD less transistor THD on the same record, where the record
runs), sndr_db and dr_db (noise a .noise estimate with kT/CH), and the fitted parameters,
as "name = number".
Exits 1 with "error: ..." when a simulation, a fit or the model fails.
"""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid
from scipy.optimize import curve_fit

from measure.record import MeasureError, read_record
from measure.thd import measure_thd
from model.abbisa import ModelError, Parameters, dynamic_range, figures, simulate, thermal_voltage

ROOT = Path(__file__).resolve().parents[1]
FS = 20e3
AMP = 40e-9
SETTLE, SAMPLES, CYCLES = 4, 16, 1
I_RANGE = 80e-9
NOISE_BAND = (1.0, 1e9)
TMAX = "100n"                  # step cap of the transistor record
TRANSISTOR_CORNERS = ("tt",)   # the specification compares model and transistors at typical


# DECKS

def deck_text(source, header, netlist, edits=()):
    """A block deck with the corner's header and netlist after its title line.

    Each edit (old, new) must match exactly once, so that a changed source deck fails
    here instead of silently running the old record.
    """
    text = Path(source).read_text()
    for old, new in edits:
        count = text.count(old)
        if count != 1:
            raise ModelError(f"deck {source}: '{old}' found {count} times, expected once")
        text = text.replace(old, new)
    title, _, body = text.partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def transistor_edits(amp=AMP, settle=SETTLE, samples=SAMPLES, cycles=CYCLES):
    """thd20k's deck on another coherent record and amplitude, its step capped at 100 ns.

    The cap: at tt the 16-sample record gave -64.092 dBc with the 20 ns cap of thd20k,
    -64.098 with 50 ns and -64.087 with 100 ns, in 346, 175 and 130 s (design notes, CI time).
    """
    return [(".param fs=20e3 mode=0 amp=40n fin={5/64*fs}",
             f".param fs=20e3 mode=0 amp={amp:.6g} fin={{{cycles}/{samples}*fs}}"),
            (".tran 20n {74*tper}", f".tran 20n {{{settle + samples}*tper}} 0 {TMAX}")]


def start(name, text, base):
    folder = Path(base) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    log = open(folder / "run.log", "w")
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT)
    return name, folder, process, log


def finish(job):
    name, folder, process, log = job
    code = process.wait()
    log.close()
    text = (folder / "run.log").read_text(errors="replace")
    check_log(name, text, code)
    return folder, text


def check_log(name, text, code=0):
    """A deck that exits non-zero, or prints an error or a failed analysis, fails."""
    if code != 0:
        raise ModelError(f"simulation {name} exited with status {code}")
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith("error") or "timestep too small" in low or \
                "analysis failed" in low or "aborted" in low or \
                low.startswith("doanalyses"):
            raise ModelError(f"simulation {name} failed: {line.strip()}")


def echoed(name, text, figure):
    values = re.findall(rf"^{re.escape(figure)} = (\S+)\s*$", text, flags=re.M)
    if len(values) != 1:
        raise ModelError(f"simulation {name}: figure {figure} printed {len(values)} times")
    try:
        value = float(values[0])
    except ValueError:
        raise ModelError(f"simulation {name}: figure {figure} is not a number: "
                         f"{values[0]!r}") from None
    if not np.isfinite(value):
        raise ModelError(f"simulation {name}: figure {figure} is {value}")
    return value


def table(name, path, columns):
    """Columns of a wrdata file by name (a line of names, then rows)."""
    try:
        lines = Path(path).read_text().split("\n")
    except FileNotFoundError:
        raise ModelError(f"simulation {name} wrote no {Path(path).name}") from None
    while lines and lines[0].startswith("#"):
        lines = lines[1:]
    if not lines or not lines[0].strip():
        raise ModelError(f"simulation {name}: {Path(path).name} has no line of names")
    names = lines[0].split()
    missing = [c for c in columns if c not in names]
    if missing:
        raise ModelError(f"simulation {name}: {Path(path).name} has no column "
                         f"{', '.join(missing)}")
    try:
        data = np.array([[float(f) for f in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise ModelError(f"simulation {name}: {Path(path).name} holds a field that is "
                         f"not a number") from None
    if data.ndim != 2 or len(data) < 3 or data.shape[1] != len(names) or \
            not np.isfinite(data).all():
        raise ModelError(f"simulation {name}: {Path(path).name} is empty or garbled")
    return [data[:, names.index(c)] for c in columns]


# FITS

def fit_sinh(vgd, ixp, ixn, temp_c, i_range=I_RANGE):
    """I0 and n of I(X+) = 2*I0*sinh(Vgd/(2*n*UT)), fitted as Vgd(I) within +-i_range.

    I(X+) is taken as (ixp - ixn)/2, the odd part that the differential cell uses.
    """
    current = (np.asarray(ixp) - np.asarray(ixn)) / 2.0
    current = current - np.interp(0.0, vgd, current)
    if not np.all(np.diff(current) > 0):
        raise ModelError("Gm2 DC sweep: I(X+) does not rise monotonically with Vgd "
                         "(inverting, or not a sinh core)")
    inside = np.abs(current) <= i_range
    if current.max() < i_range or current.min() > -i_range or inside.sum() < 10:
        raise ModelError(f"Gm2 DC sweep: I(X+) spans {current.min() * 1e9:.3g}.."
                         f"{current.max() * 1e9:.3g} nA, not +-{i_range * 1e9:g} nA")
    ut = thermal_voltage(temp_c)

    def voltage(i, i0_na, n):
        return 2.0 * n * ut * np.arcsinh(i / (2.0 * i0_na * 1e-9))

    slope = np.gradient(current, vgd)[np.argmin(np.abs(vgd))]
    n_guess = 1.3
    i0_guess = slope * n_guess * ut / 1e-9
    try:
        (i0_na, n), _ = curve_fit(voltage, current[inside], vgd[inside],
                                  p0=[i0_guess, n_guess], maxfev=10000)
    except (RuntimeError, ValueError) as exc:
        raise ModelError(f"Gm2 sinh fit failed: {exc}") from None
    residual = vgd[inside] - voltage(current[inside], i0_na, n)
    return i0_na * 1e-9, float(n), float(np.sqrt(np.mean(residual ** 2)))


def fit_common_mode_gain(vgd, ixp, ixn, vgd_cm, ixp_cm, ixn_cm, shift=5e-3, i_range=I_RANGE):
    """k_cm = d(ln I(X+))/dVcm, the mean over 10 nA <= |I(X+)| <= i_range."""
    if len(vgd) != len(vgd_cm) or np.max(np.abs(np.asarray(vgd) - np.asarray(vgd_cm))) > 1e-9:
        raise ModelError("Gm2 DC sweeps at the two common modes have different Vgd points")
    current = (np.asarray(ixp) - np.asarray(ixn)) / 2.0
    shifted = (np.asarray(ixp_cm) - np.asarray(ixn_cm)) / 2.0
    inside = (np.abs(current) >= 10e-9) & (np.abs(current) <= i_range)
    if inside.sum() < 10:
        raise ModelError("Gm2 DC sweep: too few points between 10 nA and the fit range")
    ratio = shifted[inside] / current[inside]
    if np.any(ratio <= 0):
        raise ModelError("Gm2 DC sweep: I(X+) changes sign with G's common mode")
    return float(np.mean(np.log(ratio)) / shift)


def fit_common_mode_step(time, gcm, step_at=2e-6, low=36e-9, high=44e-9):
    """cm_quad (rise of G's CM per A^2) and tau_cm (area between the normalised step and 1)."""
    time, gcm = np.asarray(time), np.asarray(gcm)
    if time[0] > step_at - 0.5e-6 or time[-1] < step_at + 20e-6:
        raise ModelError("cm_step: the record does not span the step and 20 us after it")
    before = np.interp(step_at - 0.1e-6, time, gcm)
    after = float(np.mean(gcm[time >= time[-1] - 5e-6]))
    tail = gcm[time >= time[-1] - 5e-6]
    if np.ptp(tail) > 0.05 * abs(after - before):
        raise ModelError("cm_step: G's common mode has not settled by the end of the record")
    if abs(after - before) < 1e-6:
        raise ModelError("cm_step: G's common mode does not move with the signal")
    inside = time >= step_at
    settled = (gcm[inside] - before) / (after - before)
    tau = float(trapezoid(1.0 - settled, time[inside]))
    return (after - before) / (high ** 2 - low ** 2), tau


def fit_gm1(vhd, igp, ign):
    """Gm1 input offset (vhd at which igp = ign) and gm of one side."""
    difference = np.asarray(igp) - np.asarray(ign)
    step = np.diff(difference)
    if not (np.all(step < 0) or np.all(step > 0)):
        raise ModelError("Gm1 DC sweep: igp - ign is not monotonic in the input")
    if not difference.min() < 0 < difference.max():
        raise ModelError("Gm1 DC sweep: the output currents do not balance within +-5 mV")
    order = np.argsort(difference)
    offset = np.interp(0.0, difference[order], np.asarray(vhd)[order])
    gm = abs(np.polyfit(vhd, difference, 1)[0])
    return float(offset), float(gm)


def integrated_noise(frequency, density, band=NOISE_BAND):
    """Variance of the whole band: sampling folds all of it into 0..fs/2."""
    if frequency[0] > band[0] * 1.01 or frequency[-1] < band[1] * 0.99:
        raise ModelError(f".noise spectrum spans {frequency[0]:g}..{frequency[-1]:g} Hz, "
                         f"not {band[0]:g}..{band[1]:g} Hz")
    return float(trapezoid(np.asarray(density) ** 2, frequency))


# BENCH

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise ModelError(f"not run by the sign-off: {', '.join(missing)} not set")
    return {n: os.environ[n] for n in names}


def block_parameters(base, header, netlist, temp_c):
    """Run the block decks one after another; returns the parameters and their figures."""
    blocks = {}

    folder, text = finish(start("gm2_dc", deck_text(ROOT / "benches/model/gm2_dc.sp", header,
                                                    netlist), base))
    vgd, ixp, ixn = table("gm2_dc", folder / "gm2_dc.dat", ["vgd", "ixp", "ixn"])
    i0, n, fit_rms = fit_sinh(vgd, ixp, ixn, temp_c)
    blocks.update(iref_pin_na=echoed("gm2_dc", text, "iref_pin_na"), i0_na=i0 * 1e9, n=n,
                  iq_na=2 * i0 * 1e9, fit_rms_mv=fit_rms * 1e3)
    shifted = table("gm2_dc", folder / "gm2_cm.dat", ["vgd", "ixp", "ixn"])
    k_cm = fit_common_mode_gain(vgd, ixp, ixn, *shifted)
    blocks.update(k_cm_per_v=k_cm)

    folder, _ = finish(start("cm_step", deck_text(ROOT / "benches/model/cm_step.sp", header,
                                                  netlist), base))
    time, gcm = table("cm_step", folder / "cm_step.dat", ["time", "gcm"])
    cm_quad, tau_cm = fit_common_mode_step(time, gcm)
    blocks.update(cm_quad_uv_per_na2=cm_quad * 1e-12, tau_cm_us=tau_cm * 1e6)

    folder, _ = finish(start("gm1_dc", deck_text(ROOT / "benches/model/gm1_dc.sp", header,
                                                 netlist), base))
    vhd, igp, ign = table("gm1_dc", folder / "gm1_dc.dat", ["vhd", "igp", "ign"])
    v_os1, gm1 = fit_gm1(vhd, igp, ign)
    blocks.update(gm1_offset_uv=v_os1 * 1e6, gm1_us=gm1 * 1e6)

    _, text = finish(start("ch", deck_text(ROOT / "benches/model/ch.sp", header, netlist), base))
    ch_p, ch_n = echoed("ch", text, "ch_p_ff"), echoed("ch", text, "ch_n_ff")
    if abs(ch_p - ch_n) > 0.01 * abs(ch_p):
        raise ModelError(f"ch: CH+ {ch_p:.4g} fF and CH- {ch_n:.4g} fF differ by over 1%")
    ch = (ch_p + ch_n) / 2.0 * 1e-15
    blocks.update(ch_ff=ch * 1e15)

    _, text = finish(start("swcap", deck_text(ROOT / "benches/blocks/swcap.sp", header,
                                              netlist), base))
    v_e = echoed("swcap", text, "h_dm_uv") * 1e-6
    blocks.update(v_e_uv=v_e * 1e6)

    folder, text = finish(start("noise", deck_text(ROOT / "benches/model/noise.sp", header,
                                                   netlist), base))
    frequency, density = table("noise", folder / "noise.dat", ["frequency", "onoise_spectrum"])
    noise_loop = integrated_noise(frequency, density)
    blocks.update(noise_loop_uv=np.sqrt(noise_loop) * 1e6,
                  gdm_op_mv=echoed("noise", text, "gdm_op_mv"))

    parameters = Parameters(i0=i0, n=n, ch=ch, v_e=v_e, v_os1=v_os1, noise_loop=noise_loop,
                            k_cm=k_cm, cm_quad=cm_quad, tau_cm=tau_cm, temp_c=temp_c,
                            i_range=I_RANGE)
    return parameters, blocks


def transistor_thd(folder, amp=AMP, settle=SETTLE, samples=SAMPLES, cycles=CYCLES):
    try:
        record = read_record(str(folder / "thd20k.dat"))
        return measure_thd(record, FS, settle, samples, cycles, amp)
    except MeasureError as exc:
        raise ModelError(f"transistor record: {exc}") from None


def model_lines(parameters, blocks, transistor):
    """Figure lines; transistor is None where the transistor record is not run."""
    model = figures(simulate(AMP, parameters, FS, SETTLE, SAMPLES, CYCLES), parameters)
    dr = dynamic_range(parameters, FS, SETTLE, SAMPLES, CYCLES)
    lines = [f"# record: {SETTLE} settle + {SAMPLES} samples, {CYCLES} cycles, "
             f"{CYCLES / SAMPLES * FS:g} Hz at {FS:g} S/s, {AMP * 1e9:g} nA, on the model"
             + (" and on the transistors (thd20k's deck)" if transistor else ""),
             "# noise: a .noise estimate of the sampling state with kT/CH folded into the "
             "band (ngspice has no periodic noise analysis)"]
    if transistor is None:
        lines.append("# no transistor record at this corner: model_thd is judged at "
                     + ", ".join(TRANSISTOR_CORNERS) + " only")
    if dr["limited_by_range"]:
        lines.append(f"# dr_db: THD stays under 1% up to the sinh fit's end, "
                     f"{dr['top'] * 1e9:g} nA, which is taken as the top")
    compared = {} if transistor is None else {
        "thd_delta_db": model["thd_dbc"] - transistor["thd_dbc"]}
    measured = {} if transistor is None else {
        "transistor_thd_dbc": transistor["thd_dbc"],
        "transistor_hd2_dbc": transistor["hd2_dbc"],
        "transistor_hd3_dbc": transistor["hd3_dbc"],
        "transistor_gain": transistor["gain"]}
    figures_out = {
        **compared,
        "sndr_db": model["sndr_db"],
        "dr_db": dr["dr_db"],
        "model_thd_dbc": model["thd_dbc"],
        "model_hd2_dbc": model["hd2_dbc"],
        "model_hd3_dbc": model["hd3_dbc"],
        **measured,
        "snr_db": model["snr_db"],
        "noise_rms_na": model["noise_rms"] * 1e9,
        "dr_top_na": dr["top"] * 1e9,
        **blocks,
        "loop_tau_ns": 1e9 * parameters.ch * parameters.n * thermal_voltage(parameters.temp_c)
        / (2 * parameters.i0),
    }
    lines += [f"{name} = {float(value):.6g}" for name, value in figures_out.items()]
    return lines


def main():
    try:
        env = environment()
        base = Path(env["SIGNOFF_DIR"])
        temp_c = float(env["SIGNOFF_TEMP"])
        header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        job = None
        if env["SIGNOFF_CORNER"] in TRANSISTOR_CORNERS:
            deck = deck_text(ROOT / "benches/thd20k.sp", header, netlist, transistor_edits())
            job = start("transistor", deck, base)
        try:
            parameters, blocks = block_parameters(base, header, netlist, temp_c)
        except ModelError:
            if job:
                job[2].kill()
                job[2].wait()
            raise
        transistor = None
        if job:
            folder, _ = finish(job)
            transistor = transistor_thd(folder)
        (base / "parameters.json").write_text(json.dumps(vars(parameters), indent=1) + "\n")
        lines = model_lines(parameters, blocks, transistor)
    except ModelError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
