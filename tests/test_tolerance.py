"""Tests of the parsing in tolerance/run.py (make tolerance) on the run folders and signoff
output in tests/cases/tolerance/, and of its configuration against signoff/abbisa.toml. Those cases
are written by hand, a few printed lines each, laid out and named as signoff sim writes them."""
import importlib.util
import math
import shutil
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "tolerance"

spec = importlib.util.spec_from_file_location("tolerance_run", ROOT / "tolerance" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)


# NUMBERS AND DECKS

@pytest.mark.parametrize("text, value", [("5n", 5e-9), ("4.5e-09", 4.5e-9), ("1meg", 1e6), ("20f", 20e-15),
                                         ("1T", 1e12), ("3", 3.0)])
def test_spice_numbers(text, value):
    assert run.spice_number(text) == pytest.approx(value)


def test_spice_number_rejects_an_expression():
    with pytest.raises(ValueError):
        run.spice_number("{iref_pin}")


def test_last_param_is_the_one_taken():
    deck = ".param iref_pin=4.5e-09\n.param supply_ramp=0 iref_pin=5n\nXref vdd iref iref_source i={iref_pin}\n" \
           ".param iref_pin=5.5e-09\n"
    assert run.parameter(deck, "iref_pin") == pytest.approx(5.5e-9)
    assert run.parameter(".param supply_ramp=0 iref_pin=5n\n", "iref_pin") == pytest.approx(5e-9)
    with pytest.raises(ValueError):
        run.parameter(".param supply_ramp=0\n", "iref_pin")


def test_seed_and_mismatch_sections_of_a_deck():
    deck = (CASES / "offset_clean/spec/offset/tt_sample_3/run.sp").read_text()
    assert run.deck_seed(deck) == 3
    assert run.mismatch_sections(deck) == ["mos_tt_mismatch", "cap_typ_mismatch"]
    with pytest.raises(ValueError):
        run.deck_seed(deck + ".option seed=4\n")
    assert run.mismatch_sections(".lib /pdk/cornerMOSlv.lib mos_ss\n") == []


def test_printed_value_once_and_finite():
    assert run.printed("ioff_na = 0.1\ngcm_err0_mv = -3.25\n", "gcm_err0_mv") == -3.25
    for text in ("gcm_err0_mv = 1\ngcm_err0_mv = 2\n", "ioff_na = 0.1\n", "gcm_err0_mv = nan\n"):
        with pytest.raises(ValueError):
            run.printed(text, "gcm_err0_mv")


# SIGNOFF OUTPUT

def test_summary_line_gives_the_figures():
    results, voided, errors = run.parse_summary("thd20k", "ss", (CASES / "signoff_thd20k.out").read_text())
    assert (voided, errors) == ([], [])
    assert results["thd_dbc"] == "-54.123"
    assert results["iref_pin_na"] == "4.501"


def test_voided_run_gives_its_reason():
    results, voided, errors = run.parse_summary("thd20k", "ss", (CASES / "signoff_voided.out").read_text())
    assert results == {} and errors == []
    assert voided[0].startswith("ngspice: error: node xip.gn leaves the rails")


def test_line_of_another_bench_is_not_read():
    _, _, errors = run.parse_summary("power", "tt", (CASES / "signoff_thd20k.out").read_text())
    assert errors and errors[0].startswith("unread line from signoff: thd20k ss")


def test_pin_current_off_its_setting_fails():
    entry = {"case": {"at": {"iref_pin": 4.5e-9}}, "figure": "thd_dbc", "value": None, "pin": None, "problems": []}
    run.read_figures(entry, {"thd_dbc": "-56.1", "iref_pin_na": "5.0007"})
    assert entry["value"] == -56.1
    assert entry["problems"] == ["the pin took 5.001 nA, not 4.5 nA"]
    entry = {"case": {"at": {"iref_pin": 4.5e-9}}, "figure": "thd_dbc", "value": None, "pin": None, "problems": []}
    run.read_figures(entry, {"iref_pin_na": "4.501"})
    assert entry["pin"] == 4.501 and entry["problems"] == ["no thd_dbc printed"]


# OFFSET RUN AND PICKS

def test_clean_offset_run_picks_the_largest_magnitudes():
    rows = run.locked_rows()
    offset = run.read_offset(str(CASES / "offset_clean"), None, rows)
    assert [sample["seed"] for sample in offset["samples"]] == [1, 2, 3, 4]
    assert [sample["seed"] for sample in run.pick(offset["samples"])] == [3, 2, 1]
    # four samples against the row's thirty is itself a problem
    assert offset["problems"] == [f"the offset run drew 4 samples, not the offset row's {rows['offset']['samples']}"]


def test_broken_offset_run_is_reported():
    offset = run.read_offset(str(CASES / "offset_broken"), None, run.locked_rows())
    assert [sample["seed"] for sample in run.pick(offset["samples"])] == [2, 1, 4]
    text = "; ".join(offset["problems"])
    assert "gave the offset row no value" in text
    assert "seed 3: gcm_err0_mv printed 0 times" in text


def test_sample_whose_transient_stopped_is_not_picked(tmp_path):
    shutil.copytree(CASES / "offset_clean", tmp_path / "offset")
    log = tmp_path / "offset" / "spec" / "offset" / "tt_sample_3" / "run.log"
    log.write_text("doAnalyses: TRAN:  Timestep too small; time = 0.000275\n"
                   "run simulation(s) aborted\n" + log.read_text())
    offset = run.read_offset(str(tmp_path / "offset"), None, run.locked_rows())
    assert [sample["seed"] for sample in run.pick(offset["samples"])] == [2, 1, 4]
    assert "seed 3: the transient stopped early" in "; ".join(offset["problems"])


def test_missing_offset_run_is_reported(tmp_path):
    offset = run.read_offset(str(tmp_path), None, run.locked_rows())
    assert offset["samples"] == [] and offset["problems"][0].startswith("no run folders")


# CONFIGURATION

def configurations():
    return dict(run.load(run.CONFIG))[run.CONFIG], dict(run.load(run.PROJECT))[run.PROJECT]


def test_configuration_matches_the_project():
    config, project = configurations()
    assert run.check_configuration(config, project) == []


def test_changed_cell_or_post_is_found():
    config, project = configurations()
    config["cell"] = config["cell"][:-1]
    mismatch = next(bench for bench in config["bench"] if bench["name"] == run.MISMATCH_BENCH)
    mismatch["post"] = mismatch["post"].replace("--settle 10", "--settle 4")
    problems = run.check_configuration(config, project)
    assert f"[cell] differs from {run.PROJECT}" in problems
    assert any(problem.startswith(f"bench {run.MISMATCH_BENCH}: its post") for problem in problems)


def test_limits_come_from_the_locked_file():
    with open(ROOT / "signoff" / "abbisa.limits.toml", "rb") as handle:
        locked = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    rows = run.locked_rows()
    for name in ("thd_20k", "power", "offset"):
        assert {key: rows[name][key] for key in locked[name]} == locked[name]


def test_coherent_deck_edits_match_the_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "DECKS", str(tmp_path))
    text = run.coherent_deck().read_text()
    assert "fin={11/128*fs}" in text and ".tran 20n {138*tper}" in text
    assert "{5/64*fs}" not in text and "{74*tper}" not in text
    # 11 cycles in 128 samples: no harmonic 2..9 folds onto DC or the fundamental
    assert math.gcd(11, 128) == 1
    assert all(run_bin not in (0, 11) for run_bin in ((k * 11) % 128 for k in range(2, 10)))
