"""Tests of the behavioural model (model/abbisa.py) and its command bench (model/bench.py).

Known answers: the HD3 of a sinh driven by a sine (modified Bessel functions), the
quasi-static tracking error CH*dVg/dt taken through the same harmonic sum, and the HD3 of
the common-mode lag to first order. With the common-mode term off, a factor of 2 in CH or
in I0 must move the THD by more than 5 dB (6.0 and 16.4 dB at the set below); with it on,
at this typical set, CH x2 moves it by only 1.0 dB, because the common-mode lag dominates.
Fits recover planted parameters from the synthetic block records in tests/cases/
(written by tests/cases/model/make_cases.py). Swapped or missing parameters, a failed block
simulation, an unreadable record and a bench run outside the sign-off must fail.
"""
import dataclasses
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import iv

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT))

from measure.thd import amplitudes, thd_from_samples          # noqa: E402
from model import bench                                        # noqa: E402
from model.abbisa import (ModelError, Parameters, differential_slope, dynamic_range,  # noqa: E402
                          figures, gate_voltage, simulate, sinh_current, thermal_voltage)

TYPICAL = dict(i0=26.7e-9, n=4.0, ch=152.7e-15, v_e=-0.435e-6, v_os1=0.0, noise_loop=6.4e-7,
               k_cm=12.9, cm_quad=5.34e12, tau_cm=2.05e-6, temp_c=27.0, i_range=80e-9)


@pytest.fixture(scope="module")
def typical():
    return Parameters(**TYPICAL)


@pytest.fixture(scope="module")
def tracking():
    return Parameters(**dict(TYPICAL, tau_cm=0.0))


@pytest.fixture(scope="module")
def tracking_thd(tracking):
    return figures(simulate(40e-9, tracking), tracking)["thd_dbc"]


# SINH TRANSFER

@pytest.mark.parametrize("depth", [0.5, 1.5, 3.0])
def test_sinh_of_a_sine_gives_the_bessel_hd3(typical, depth):
    samples = 64
    theta = 2 * np.pi * 3 * np.arange(samples) / samples
    vgd = depth * 2 * typical.n * thermal_voltage(typical.temp_c) * np.sin(theta)
    spectrum = amplitudes(sinh_current(vgd, typical))
    hd3 = 20 * np.log10(spectrum[9] / spectrum[3])
    known = 20 * np.log10(iv(3, depth) / iv(1, depth))
    assert hd3 == pytest.approx(known, abs=0.1)


def test_gate_voltage_inverts_the_transfer(typical):
    current = np.linspace(-80e-9, 80e-9, 17)
    assert sinh_current(gate_voltage(current, typical), typical) == pytest.approx(current,
                                                                                  rel=1e-12)


# TRACKING THROUGH CH

def test_tracking_matches_the_quasi_static_error(tracking):
    """Held Iod = -iin - 2*CH*n*UT*dI/dt/sqrt(I^2 + (2*I0)^2), with I = amp*sin."""
    amp, fs, samples, cycles = 40e-9, 20e3, 32, 3
    record = simulate(amp, tracking, fs, settle=4, samples=samples, cycles=cycles)
    frequency = cycles / samples * fs
    t = (np.arange(4, 4 + samples) + 0.5) / fs
    current = amp * np.sin(2 * np.pi * frequency * t)
    slope = amp * 2 * np.pi * frequency * np.cos(2 * np.pi * frequency * t)
    ut = thermal_voltage(tracking.temp_c)
    error = tracking.ch * tracking.n * ut * slope / np.hypot(current, 2 * tracking.i0)
    step = -tracking.v_e + tracking.v_os1
    vgd = gate_voltage(-current - error, tracking) + step
    known = thd_from_samples(2 * sinh_current(vgd, tracking), 2 * current, cycles, amp)
    model = figures(record, tracking)
    assert model["hd3_dbc"] == pytest.approx(known["hd3_dbc"], abs=0.1)
    assert model["thd_dbc"] == pytest.approx(known["thd_dbc"], abs=0.1)
    assert model["gain"] == pytest.approx(-1.0, abs=1e-3)


@pytest.mark.parametrize("name,factor", [("ch", 2.0), ("ch", 0.5), ("i0", 2.0), ("i0", 0.5)])
def test_a_factor_of_two_moves_the_tracking_thd(tracking, tracking_thd, name, factor):
    changed = dataclasses.replace(tracking, **{name: getattr(tracking, name) * factor})
    moved = figures(simulate(40e-9, changed), changed)["thd_dbc"] - tracking_thd
    assert abs(moved) > 5.0, f"{name} x{factor} moved THD by {moved:.2f} dB only"


def test_charge_residue_gives_hd2(tracking, tracking_thd):
    residue = dataclasses.replace(tracking, v_e=1e-3)
    model = figures(simulate(40e-9, residue), residue)
    assert model["hd2_dbc"] > -70.0
    assert model["thd_dbc"] > tracking_thd + 3.0


# COMMON-MODE LAG

def test_common_mode_lag_gives_its_first_order_hd3(typical):
    """Iod = -2*I*(1 + eps*sin(2*theta)), eps = k_cm*tau_cm*cm_quad*A^2*w, so HD3 = eps/2."""
    lag = dataclasses.replace(typical, ch=10e-15, v_e=0.0)
    amp, omega = 40e-9, 2 * np.pi * 1250.0
    eps = lag.k_cm * lag.tau_cm * lag.cm_quad * amp ** 2 * omega
    model = figures(simulate(amp, lag), lag)
    assert model["hd3_dbc"] == pytest.approx(20 * np.log10(eps / 2), abs=0.1)


def test_common_mode_lag_doubles_with_tau(typical):
    base = figures(simulate(40e-9, typical), typical)["hd3_dbc"]
    slower = dataclasses.replace(typical, tau_cm=2 * typical.tau_cm)
    assert figures(simulate(40e-9, slower), slower)["hd3_dbc"] - base > 4.0


def test_ch_moves_the_typical_thd_little(typical):
    base = figures(simulate(40e-9, typical), typical)["thd_dbc"]
    doubled = dataclasses.replace(typical, ch=2 * typical.ch)
    assert figures(simulate(40e-9, doubled), doubled)["thd_dbc"] - base == pytest.approx(1.0,
                                                                                         abs=0.3)


# NOISE AND DYNAMIC RANGE

def test_ktc_sets_the_snr(tracking):
    quiet = dataclasses.replace(tracking, noise_loop=0.0)
    model = figures(simulate(40e-9, quiet), quiet)
    # <cosh^2> over the record is 1 + amp^2/(8*I0^2)
    mean_cosh = np.sqrt(1 + 40e-9 ** 2 / (8 * quiet.i0 ** 2))
    noise = np.sqrt(2 * 1.380649e-23 * 300.15 / quiet.ch) * differential_slope(0.0, quiet) \
        * mean_cosh
    signal_rms = 80e-9 / np.sqrt(2)
    assert model["snr_db"] == pytest.approx(20 * np.log10(signal_rms / noise), abs=0.05)


def test_dynamic_range_stops_at_the_fit_range(typical):
    result = dynamic_range(typical)
    assert result["limited_by_range"]
    assert result["top"] == typical.i_range
    floor = np.sqrt(differential_slope(0.0, typical) ** 2
                    * (typical.noise_loop + 2 * 1.380649e-23 * 300.15 / typical.ch))
    assert result["dr_db"] == pytest.approx(20 * np.log10(2 * 80e-9 / np.sqrt(2) / floor),
                                            abs=0.01)


# PARAMETERS

def test_swapped_parameters_fail():
    swapped = dict(TYPICAL, i0=TYPICAL["n"], n=TYPICAL["i0"])
    with pytest.raises(ModelError, match="swapped"):
        Parameters(**swapped)
    swapped = dict(TYPICAL, ch=TYPICAL["v_e"], v_e=TYPICAL["ch"])
    with pytest.raises(ModelError, match="plausible range"):
        Parameters(**swapped)
    swapped = dict(TYPICAL, k_cm=TYPICAL["tau_cm"], tau_cm=TYPICAL["k_cm"])
    with pytest.raises(ModelError, match="plausible range"):
        Parameters(**swapped)


def test_missing_parameter_fails():
    values = dict(TYPICAL)
    del values["ch"]
    with pytest.raises(ModelError, match="missing parameter ch"):
        Parameters.from_mapping(values)


def test_parameter_not_a_number_fails():
    with pytest.raises(ModelError, match="not a finite number"):
        Parameters(**dict(TYPICAL, i0=float("nan")))


# FITS FROM BLOCK RECORDS

def test_sinh_fit_recovers_the_planted_core():
    vgd, ixp, ixn = bench.table("gm2_dc", CASES / "gm2_sinh.txt", ["vgd", "ixp", "ixn"])
    i0, n, rms = bench.fit_sinh(vgd, ixp, ixn, 27.0)
    assert i0 == pytest.approx(12e-9, rel=1e-3)
    assert n == pytest.approx(1.35, rel=1e-3)
    assert rms < 1e-6


def test_sinh_fit_rejects_an_inverting_core():
    vgd, ixp, ixn = bench.table("gm2_dc", CASES / "gm2_sinh.txt", ["vgd", "ixp", "ixn"])
    with pytest.raises(ModelError, match="monotonically"):
        bench.fit_sinh(vgd, ixn, ixp, 27.0)


def test_common_mode_gain_fit_recovers_the_planted_shift():
    sweep = bench.table("gm2_dc", CASES / "gm2_sinh.txt", ["vgd", "ixp", "ixn"])
    shifted = bench.table("gm2_dc", CASES / "gm2_cm.txt", ["vgd", "ixp", "ixn"])
    assert bench.fit_common_mode_gain(*sweep, *shifted) == pytest.approx(14.0, rel=1e-6)


def test_common_mode_step_fit_recovers_rise_and_tau():
    time, gcm = bench.table("cm_step", CASES / "cm_step.txt", ["time", "gcm"])
    cm_quad, tau = bench.fit_common_mode_step(time, gcm)
    assert cm_quad == pytest.approx(5e12, rel=1e-3)
    assert tau == pytest.approx(2e-6, rel=0.01)


def test_common_mode_step_cut_short_fails():
    time, gcm = bench.table("cm_step", CASES / "cm_step.txt", ["time", "gcm"])
    keep = time < 12e-6
    with pytest.raises(ModelError, match="does not span"):
        bench.fit_common_mode_step(time[keep], gcm[keep])


def test_gm1_fit_recovers_the_planted_offset():
    vhd, igp, ign = bench.table("gm1_dc", CASES / "gm1_offset.txt", ["vhd", "igp", "ign"])
    offset, gm = bench.fit_gm1(vhd, igp, ign)
    assert offset == pytest.approx(0.7e-3, rel=1e-6)
    assert gm == pytest.approx(1e-6, rel=1e-6)


# FAILED BLOCK SIMULATIONS

def test_cases_are_what_the_generator_writes(tmp_path):
    spec = importlib.util.spec_from_file_location("make_model_cases", CASES / "make_cases.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    generator.main(tmp_path)
    written = sorted(p.name for p in tmp_path.glob("*.txt"))
    assert written == sorted(p.name for p in CASES.glob("*.txt"))
    for name in written:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


def test_failed_block_log_fails():
    text = (CASES / "block_failed.txt").read_text()
    with pytest.raises(ModelError, match="simulation gm2_dc failed: Error: Iteration limit"):
        bench.check_log("gm2_dc", text)


def test_nonzero_exit_fails():
    with pytest.raises(ModelError, match="exited with status 1"):
        bench.check_log("noise", "", code=1)


def test_missing_record_fails(tmp_path):
    with pytest.raises(ModelError, match="wrote no gm2_dc.dat"):
        bench.table("gm2_dc", tmp_path / "gm2_dc.dat", ["vgd"])


def test_missing_figure_fails():
    with pytest.raises(ModelError, match="ch_p_ff printed 0 times"):
        bench.echoed("ch", "ch_n_ff = 160.1\n", "ch_p_ff")


def test_changed_source_deck_fails():
    with pytest.raises(ModelError, match="found 0 times"):
        bench.deck_text(CASES / "block_failed.txt", "h", "n",
                        bench.transistor_edits())


def test_bench_outside_the_sign_off_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env["PYTHONPATH"] = str(ROOT)
    proc = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    assert proc.returncode == 1
    assert "error: not run by the sign-off" in proc.stderr
    assert proc.stdout == ""


def test_block_simulation_without_its_cells_fails(tmp_path):
    """A netlist without the leaves: the first block deck stops, and so does the bench."""
    (tmp_path / "header.spice").write_text(".param vdd=1.2\n.temp 27\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    env = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_TEMP="27",
               SIGNOFF_CORNER="tt")
    proc = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=300)
    assert proc.returncode == 1
    assert "error: simulation gm2_dc" in proc.stderr
    assert "thd_delta_db" not in proc.stdout
