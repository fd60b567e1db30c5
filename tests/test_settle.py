"""Tests of measure.settle (bench startup) on the generated records in tests/cases/settle/."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "settle"
ARGS = ["--fs", "20000", "--windows", "0:0.5e-3,0.6e-3:1.0e-3,1.0e-3:1.5e-3",
        "--target=-40e-9", "--tol", "0.01", "--cm-tol", "0.01"]


def settle(case, *extra, args=ARGS):
    return subprocess.run([sys.executable, "-m", "measure.settle", "--record",
                           str(CASES / f"{case}.txt"), *args, *extra],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def figure(proc):
    assert proc.returncode == 0, proc.stderr
    values = [l.split(" = ") for l in proc.stdout.splitlines() if " = " in l]
    assert [v[0] for v in values] == ["settle_us"]
    return float(values[0][1])


def test_known_settling_reads_the_worst_window():
    proc = settle("known")
    assert figure(proc) == pytest.approx(200.0, abs=0.01)
    lines = [l for l in proc.stdout.splitlines() if l.startswith("window")]
    assert [l.split("settled ")[1] for l in lines] == [
        "150.0 us after the event", "100.0 us after the event", "200.0 us after the event"]


def test_worst_taken_in_either_order():
    # the larger settling time first instead of last: same worst
    proc = settle("known_swapped")
    assert figure(proc) == pytest.approx(200.0, abs=0.01)
    assert "settled 200.0 us" in proc.stdout.splitlines()[1]


def test_never_settled_gives_no_value():
    proc = settle("never")
    assert proc.returncode == 1 and proc.stderr.startswith("error: never settled")
    assert " = " not in proc.stdout


def test_missing_cm_column_fails():
    proc = settle("no_gcm")
    assert proc.returncode == 1 and "missing column gcm" in proc.stderr


def test_wrong_clock_rate_fails():
    args = [a if a != "20000" else "21000" for a in ARGS]
    proc = settle("known", args=args)
    assert proc.returncode == 1 and "clock grid" in proc.stderr


def test_missing_record_fails(tmp_path):
    proc = subprocess.run([sys.executable, "-m", "measure.settle", "--record",
                           str(tmp_path / "none.txt"), *ARGS],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert proc.returncode == 1 and proc.stderr.startswith("error:")


def test_cm_limit_is_a_bound_not_a_pass_at_zero():
    # a CM limit so tight that even the settled 2-3 mV errors fail: never settles
    args = ARGS[:-1] + ["0.001"]
    proc = settle("known", args=args)
    assert proc.returncode == 1 and "never settled" in proc.stderr
