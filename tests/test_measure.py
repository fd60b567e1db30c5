"""Tests of the measurement code measure/ (THD, func, droop and the record reader).

The inputs are synthetic records written by tests/cases/make_cases.py, with answers
known from how they are built: a planted HD3 of -60 dBc and one twice as large,
swapped differential inputs, a truncated run, a wrong clock grid, known func errors,
unequal func errors in both orders, planted droops after a settling ring, and
garbled files. The modules are run through their command line as the benches call
them, and through their functions where a case is easier built in memory.
"""
import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from measure.droop import measure_droop                      # noqa: E402
from measure.func import measure_func, worst_signed         # noqa: E402
from measure.record import MeasureError, clocked_samples, parse_record  # noqa: E402
from measure.thd import measure_thd, thd_from_samples       # noqa: E402

_spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
mc = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mc)

THD_ARGS = ["--fs", "20000", "--settle", "10", "--samples", "64", "--cycles", "5",
            "--amp", "40e-9"]
FUNC_ARGS = ["--fs", "20000", "--settle", "2", "--levels", "40,-40,20,-20,5,-5,0,30",
             "--repeat", "2", "--fullscale", "80e-9"]
DROOP_ARGS = ["--fs", "20000", "--span", "25e-6", "--fit", "20e-6", "--tol", "0.04e-9",
              "--window", "0.2e-6", "--fullscale", "80e-9"]
ARGS = {"thd": THD_ARGS, "func": FUNC_ARGS, "droop": DROOP_ARGS}


def cli(module, record, *extra, args=None, cwd=ROOT, env=None):
    """Run `python3 -m measure.MODULE --record RECORD ...` as a bench does."""
    e = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    e["PYTHONPATH"] = str(ROOT)
    e.update(env or {})
    cmd = [sys.executable, "-m", f"measure.{module}", "--record", str(record)]
    cmd += (ARGS[module] if args is None else args) + list(extra)
    return subprocess.run(cmd, cwd=cwd, env=e, capture_output=True, text=True,
                          timeout=300)


def figures(proc):
    assert proc.returncode == 0, proc.stderr
    assert proc.stderr == ""
    out = {}
    for line in proc.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            out[name] = float(value)
    return out


def fails(proc, reason):
    """Exit status 1, one `error:` message naming the reason, and no figure."""
    assert proc.returncode == 1, (proc.stdout, proc.stderr)
    assert proc.stdout == ""
    assert proc.stderr.startswith("error:"), proc.stderr
    assert reason in proc.stderr, proc.stderr


def record(rows):
    return parse_record(mc.render(rows, "in-memory case"))


# THD ------------------------------------------------------------------------------

def test_thd_planted_hd3_reads_minus_60():
    f = figures(cli("thd", CASES / "thd_hd3_60.txt"))
    assert set(f) == {"thd_dbc", "gain", "n_samples", "hd2_dbc", "hd3_dbc"}
    assert abs(f["thd_dbc"] - (-60.0)) <= 0.5
    assert abs(f["hd3_dbc"] - (-60.0)) <= 0.5
    assert f["hd2_dbc"] < -120
    y = 1e-3 / (1 - 3e-3)                  # a3*peak^2/4 of the planted case
    assert f["gain"] == pytest.approx(-(1 + 3 * y), abs=1e-4)
    assert f["n_samples"] == 64


def test_thd_twice_the_hd3_reads_6_db_higher():
    low = figures(cli("thd", CASES / "thd_hd3_60.txt"))
    high = figures(cli("thd", CASES / "thd_hd3_54.txt"))
    assert abs(high["thd_dbc"] - low["thd_dbc"] - 20 * math.log10(2)) <= 0.5
    assert abs(high["thd_dbc"] - (-60 + 20 * math.log10(2))) <= 0.5


def test_thd_swapped_inputs_fail_on_sign():
    fails(cli("thd", CASES / "thd_swapped.txt"), "sign")


def test_thd_truncated_run_fails():
    fails(cli("thd", CASES / "thd_truncated.txt"), "truncated")


def test_thd_one_hold_short_fails():
    """The full record holds exactly 10 + 64; asking one more settle hold is short."""
    args = THD_ARGS.copy()
    args[args.index("--settle") + 1] = "11"
    fails(cli("thd", CASES / "thd_hd3_60.txt", args=args), "truncated")


def test_thd_wrong_clock_grid_fails():
    fails(cli("thd", CASES / "thd_clock21k.txt"), "clock grid")


def test_thd_swapped_clock_edges_fail():
    """vclk inverted: the 'holds' are the sampling phases, where iod is 0.

    The inverted clock has one falling edge fewer, so 9 settle holds are dropped.
    """
    rows = mc.thd_rows(-60.0)
    rows[:, 1] = mc.VDD - rows[:, 1]
    with pytest.raises(MeasureError, match="gain"):
        measure_thd(record(rows), 20000, 9, 64, 5, 40e-9)


@pytest.mark.parametrize("duty", [0.35, 0.65])
def test_thd_clock_duty_outside_40_to_60_fails(duty):
    with pytest.raises(MeasureError, match="duty"):
        measure_thd(record(mc.thd_rows(-60.0, duty=duty)), 20000, 10, 64, 5, 40e-9)


@pytest.mark.parametrize("duty", [0.42, 0.58])
def test_thd_clock_duty_inside_40_to_60_reads(duty):
    r = measure_thd(record(mc.thd_rows(-60.0, duty=duty)), 20000, 10, 64, 5, 40e-9)
    assert abs(r["thd_dbc"] + 60) <= 0.5


def test_thd_wrong_amplitude_fails_on_stimulus():
    fails(cli("thd", CASES / "thd_hd3_60.txt", args=THD_ARGS[:-1] + ["50e-9"]),
          "stimulus")


def test_thd_wrong_cycles_fails_on_stimulus():
    args = THD_ARGS.copy()
    args[args.index("--cycles") + 1] = "4"
    fails(cli("thd", CASES / "thd_hd3_60.txt", args=args), "stimulus")


def _tone(n=64, c=5, peak=80e-9, harmonics=(), gain=-1.0, phase=0.3):
    k = np.arange(n)
    w = 2 * np.pi * c * k / n
    x = peak * np.sin(w + phase)
    held = gain * x
    for h, rel in harmonics:
        held = held + gain * rel * peak * np.sin(h * (w + phase))
    return held, x


@pytest.mark.parametrize("h", [2, 3, 7, 8, 9])
def test_thd_harmonic_folded_into_the_band(h):
    """Harmonics 7..9 of bin 5 in 64 samples fold to bins 29, 24, 19."""
    held, x = _tone(harmonics=[(h, 1e-3)])
    r = thd_from_samples(held, x, 5, 40e-9)
    assert r["thd_dbc"] == pytest.approx(-60.0, abs=0.01)


def test_thd_sums_harmonic_powers():
    held, x = _tone(harmonics=[(2, 1e-3), (3, 1e-3)])
    r = thd_from_samples(held, x, 5, 40e-9)
    assert r["thd_dbc"] == pytest.approx(-60 + 10 * math.log10(2), abs=0.01)
    assert r["hd2_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert r["hd3_dbc"] == pytest.approx(-60.0, abs=0.01)


def test_thd_a_harmonic_beyond_9_is_not_counted():
    held, x = _tone(harmonics=[(3, 1e-3), (11, 1e-2)])   # bin 55 folds to 9
    r = thd_from_samples(held, x, 5, 40e-9)
    assert r["thd_dbc"] == pytest.approx(-60.0, abs=0.01)


@pytest.mark.parametrize("gain, reason", [(-0.4, "gain"), (-1.6, "gain"),
                                          (+1.0, "sign")])
def test_thd_gain_limits(gain, reason):
    held, x = _tone(harmonics=[(3, 1e-3)], gain=gain)
    with pytest.raises(MeasureError, match=reason):
        thd_from_samples(held, x, 5, 40e-9)


def test_thd_quadrature_held_tone_has_no_sign():
    held, x = _tone(harmonics=[(3, 1e-3)])
    _, shifted = _tone(phase=0.3 + np.pi / 2)
    with pytest.raises(MeasureError, match="phase"):
        thd_from_samples(-shifted + 1e-3 * held, x, 5, 40e-9)


@pytest.mark.parametrize("cycles", [16, 32, 0])
def test_thd_cycles_that_can_not_separate_harmonics_fail(cycles):
    held, x = _tone(c=cycles if 0 < cycles < 32 else 5)
    with pytest.raises(MeasureError, match="arguments"):
        thd_from_samples(held, x, cycles, 40e-9)


# func -----------------------------------------------------------------------------

def _per_level_errors(stdout):
    errs = []
    for line in stdout.splitlines()[1:]:
        assert " = " not in line
        errs.append(float(line.split("error ")[1].split(" %")[0]))
    return errs


def test_func_known_errors_read_exactly():
    proc = cli("func", CASES / "func_known.txt")
    f = figures(proc)
    assert set(f) == {"err_pct"}
    assert f["err_pct"] == pytest.approx(0.30, abs=1e-5)
    known = np.array(mc.FUNC_KNOWN).reshape(2, 8)
    worst = [known[np.argmax(np.abs(known[:, j])), j] for j in range(8)]
    assert _per_level_errors(proc.stdout) == pytest.approx(worst, abs=1e-4)


def test_func_known_errors_every_sample():
    rec = parse_record((CASES / "func_known.txt").read_text())
    r = measure_func(rec, 20000, 2, mc.LEVELS, 2, 80e-9)
    assert r["errors"] == pytest.approx(mc.FUNC_KNOWN, abs=1e-6)


@pytest.mark.parametrize("name, worst", [
    ("func_worst_pos_first.txt", -3.0),        # +0.2 % then -3 %
    ("func_worst_neg_first.txt", -3.0),        # -3 % then +0.2 %
    ("func_worst_neg_small_first.txt", 3.0),   # -0.2 % then +3 %
    ("func_worst_pos_big_first.txt", 3.0),     # +3 % then -0.2 %
])
def test_func_signed_worst_in_both_orders(name, worst):
    f = figures(cli("func", CASES / name))
    assert f["err_pct"] == pytest.approx(worst, abs=1e-5)


@pytest.mark.parametrize("errors, worst", [([0.2, -3.0], -3.0), ([-3.0, 0.2], -3.0),
                                           ([-0.2, 3.0], 3.0), ([3.0, -0.2], 3.0),
                                           ([3.0, -3.0], 3.0), ([-3.0, 3.0], -3.0)])
def test_worst_signed(errors, worst):
    assert worst_signed(errors) == worst


def test_func_wrong_level_fails_on_stimulus():
    args = FUNC_ARGS.copy()
    args[args.index("--levels") + 1] = "40,-40,20,-20,5,-5,0,20"
    fails(cli("func", CASES / "func_known.txt", args=args), "stimulus")


@pytest.mark.parametrize("settle", ["1", "3"])
def test_func_pattern_misplaced_by_one_period_fails_on_stimulus(settle):
    """One settle hold too few or too many puts every level one period off."""
    args = FUNC_ARGS.copy()
    args[args.index("--settle") + 1] = settle
    args[args.index("--repeat") + 1] = "1"
    fails(cli("func", CASES / "func_known.txt", args=args), "stimulus")


def test_func_levels_starting_negative():
    args = FUNC_ARGS.copy()
    i = args.index("--levels")
    args[i:i + 2] = ["--levels=-40,40,20,-20,5,-5,0,30"]
    fails(cli("func", CASES / "func_known.txt", args=args), "stimulus")


# droop ----------------------------------------------------------------------------

def droop(rows):
    return measure_droop(record(rows), 20000, 25e-6, 20e-6, 0.04e-9, 0.2e-6, 80e-9)


def test_droop_planted_slope_after_a_ring():
    """The reading at t_s carries the ring's residue there, at most the 0.04 nA band."""
    proc = cli("droop", CASES / "droop_slope.txt")
    f = figures(proc)
    assert set(f) == {"droop_na", "settle_us"}
    assert f["droop_na"] == pytest.approx(0.10, abs=0.04)
    assert f["settle_us"] == pytest.approx(mc.RING_SETTLE * 1e6, abs=0.1)
    assert "slope +0.1000 nA per 25 us" in proc.stdout


def test_droop_ring_and_0_6_na_fails_the_row():
    """Ringing plus 0.6 nA over 25 us reads about 0.6 nA, above the row's 0.4 nA."""
    f = figures(cli("droop", CASES / "droop_fast.txt"))
    assert f["droop_na"] > 0.4
    assert f["droop_na"] == pytest.approx(0.60, abs=0.04)
    assert f["settle_us"] == pytest.approx(mc.RING_SETTLE * 1e6, abs=0.1)


def test_droop_twice_the_slope_reads_twice_the_drift():
    one = droop(mc.droop_rows(drift_na=0.1))
    two = droop(mc.droop_rows(drift_na=0.2))
    assert two["droop_na"] - one["droop_na"] == pytest.approx(0.10, abs=0.002)
    assert two["slope"] == pytest.approx(2 * one["slope"], rel=0.01)


def test_droop_of_either_sign_reads_its_magnitude():
    base = droop(mc.droop_rows())
    swapped = droop(mc.droop_rows(sign=-1.0, drift_na=-0.1, ring_na=-mc.RING_NA))
    assert swapped["held1"] == pytest.approx(-base["held1"], rel=1e-6)
    assert swapped["droop_na"] == pytest.approx(base["droop_na"], rel=1e-4)
    assert swapped["settle_us"] == pytest.approx(base["settle_us"], abs=1e-3)


def test_droop_settling_time_follows_the_decay():
    slow = droop(mc.droop_rows(ring_tau=2 * mc.RING_TAU))
    assert slow["settle_us"] == pytest.approx(2 * mc.RING_SETTLE * 1e6, abs=0.3)


def test_droop_that_never_settles_fails():
    fails(cli("droop", CASES / "droop_unsettled.txt"), "never settles")


def test_droop_settling_only_inside_the_fit_window_fails():
    with pytest.raises(MeasureError, match="never settles"):
        droop(mc.droop_rows(ring_tau=5e-6))


def test_droop_record_ending_early_fails():
    fails(cli("droop", CASES / "droop_short.txt"), "record ends")


def test_droop_dead_hold_fails():
    fails(cli("droop", CASES / "droop_dead.txt"), "nothing held")


def test_droop_clock_rising_inside_the_hold_fails():
    rows = mc.droop_rows()
    t_h = 4.5 / 20000
    rows[rows[:, 0] > t_h + 40e-6, 1] = mc.VDD
    with pytest.raises(MeasureError, match="clock edge inside the hold"):
        droop(rows)


def test_droop_wrong_clock_grid_fails():
    fails(cli("droop", CASES / "droop_slope.txt", args=["--fs", "21000"] + DROOP_ARGS[2:]),
          "clock grid")


# the record, the file and the command line ----------------------------------------

@pytest.mark.parametrize("module", ["thd", "func", "droop"])
def test_missing_file_fails(module, tmp_path):
    fails(cli(module, tmp_path / "no_such_record.txt"), "record not found")


@pytest.mark.parametrize("module", ["thd", "func", "droop"])
@pytest.mark.parametrize("name, reason", [
    ("garbled_text.txt", "not a number"),
    ("garbled_short_row.txt", "has 3 fields"),
    ("garbled_nan.txt", "nan"),
    ("garbled_time.txt", "time does not increase"),
    ("garbled_no_iin.txt", "missing column iin"),
])
def test_garbled_record_fails(module, name, reason):
    fails(cli(module, CASES / name), reason)


def test_relative_record_is_taken_in_signoff_dir(tmp_path):
    f = figures(cli("thd", "thd_hd3_60.txt", cwd=tmp_path,
                    env={"SIGNOFF_DIR": str(CASES)}))
    assert abs(f["thd_dbc"] + 60) <= 0.5
    fails(cli("thd", "thd_hd3_60.txt", cwd=tmp_path), "record not found")
    f = figures(cli("thd", "tests/cases/thd_hd3_60.txt", cwd=ROOT))
    assert abs(f["thd_dbc"] + 60) <= 0.5


def test_bad_arguments_fail_as_errors():
    fails(cli("thd", CASES / "thd_hd3_60.txt", args=THD_ARGS[2:]), "arguments")
    fails(cli("droop", CASES / "droop_slope.txt", args=DROOP_ARGS[:-1] + ["nan"]),
          "arguments")
    fails(cli("func", CASES / "func_known.txt",
              args=FUNC_ARGS[:5] + ["40,x"] + FUNC_ARGS[6:]), "arguments")


def test_columns_are_found_by_name():
    text = (CASES / "droop_slope.txt").read_text().split("\n")
    rows = [line.split() for line in text[2:] if line.strip()]
    order = [3, 0, 2, 1]                        # iin time iod vclk
    lines = ["  iin time iod vclk"] + [" ".join(r[i] for i in order) for r in rows]
    r = measure_droop(parse_record("\n".join(lines)), 20000, 25e-6, 20e-6, 0.04e-9, 0.2e-6,
                      80e-9)
    assert r["droop_na"] == pytest.approx(droop(mc.droop_rows())["droop_na"], rel=1e-6)


def test_held_sample_is_the_mean_of_the_last_fifth_of_the_hold():
    """A held current that rises linearly in each hold: the mean over the last 20%
    is its value at 90% of the hold (counted from the end of the falling ramp)."""
    slope = 1e-9 / 25e-6
    rows = mc.synth(20000, 6, lambda t: 60e-9, lambda k, x, s: -x + slope * s)
    held, inputs, settle_in = clocked_samples(record(rows), 20000, 2, 4)
    hold = 0.5 / 20000
    want = -60e-9 + slope * (0.9 * hold - mc.EDGE / 2)
    assert held == pytest.approx([want] * 4, rel=1e-7)
    assert inputs == pytest.approx([60e-9] * 4, rel=1e-9)
    assert settle_in == pytest.approx([60e-9] * 2, rel=1e-9)


def test_repeated_time_point_fails():
    lines = (CASES / "droop_slope.txt").read_text().split("\n")
    lines.insert(40, lines[40])
    with pytest.raises(MeasureError, match="time does not increase at line 42"):
        parse_record("\n".join(lines))


def test_record_with_a_flat_clock_fails():
    rows = mc.droop_rows()
    rows[:, 1] = 0.0
    with pytest.raises(MeasureError, match="vclk never moves"):
        droop(rows)


def test_cases_are_what_the_generator_writes(tmp_path):
    """The committed records match a fresh run of make_cases.py (numbers to 1e-7)."""
    names = mc.write(tmp_path)
    committed = sorted(p.name for p in CASES.glob("*.txt"))
    assert committed == names
    for name in names:
        new = (tmp_path / name).read_text().split("\n")
        old = (CASES / name).read_text().split("\n")
        assert len(new) == len(old), name
        for a, b in zip(new, old):
            ta, tb = a.split(), b.split()
            assert len(ta) == len(tb), name
            for x, y in zip(ta, tb):
                try:
                    fx, fy = float(x), float(y)
                except ValueError:
                    assert x == y, name
                    continue
                assert fx == pytest.approx(fy, rel=1e-7, abs=1e-20, nan_ok=True), name
