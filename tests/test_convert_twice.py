# =============================================================================
# test_convert_twice.py  --  back-to-back conversions against a single one
# =============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

import convert_figures  # noqa: E402
import convert_run  # noqa: E402
import convert_twice as ct  # noqa: E402

CASE = pathlib.Path(__file__).resolve().parent / "cases" / "convert_twice_slow.txt"


def entry(code, offset=927.446, over=0):
    return {"sensor_ff": 500.0, "code": code, "over": over, "done": 1, "offset_uv": offset}


def twice(first, second, drift=-0.16, residue=-169.4):
    return {"first": first, "second": second, "reset_drift_uv": drift, "residue_mv": residue}


# ---------------------------------------------------------------- log of the deck

def test_slow_run_is_read():
    passes = convert_run.read_twice(CASE.read_text())
    assert passes["first"]["code"] == passes["second"]["code"] == 5171
    assert passes["second"]["offset_uv"] == 927.446
    assert passes["residue_mv"] == -169.357 and passes["reset_drift_uv"] == -0.1586


def test_the_two_conversions_are_told_apart():
    text = CASE.read_text().replace("converter_second_code = 5171", "converter_second_code = 5173")
    passes = convert_run.read_twice(text)
    assert (passes["first"]["code"], passes["second"]["code"]) == (5171, 5173)


@pytest.mark.parametrize("old, new", [
    ("restarted = 1", "restarted = 0"),
    ("restarted = 1\n", ""),
    ("converter_second_code = 5171\n", ""),
    ("converter_first_done = 1", "converter_first_done = 0"),
    ("reset_drift_uv = -0.1586", "reset_drift_uv = nan"),
    ("residue_mv = -169.357\n", ""),
    ("residue_mv = -169.357", "residue_mv = $&residue_mv"),
])
def test_garbled_logs_fail(old, new):
    text = CASE.read_text()
    assert old in text
    with pytest.raises(convert_run.ConversionError):
        convert_run.read_twice(text.replace(old, new))


def test_single_conversion_lines_are_not_taken_for_either_pass():
    text = CASE.read_text().replace("converter_first_", "converter_one_")
    with pytest.raises(convert_run.ConversionError):
        convert_run.read_twice(text)


# ---------------------------------------------------------------- figures

@pytest.mark.parametrize("second, distance", [(5171, 0), (5174, 3), (5169, 2)])
def test_distance_of_the_second_code(second, distance):
    values = ct.figures(entry(5171), twice(entry(5171), entry(second)))
    assert values["distance_codes"] == distance
    assert values["first_distance_codes"] == 0
    assert values["residue_mv"] == -169.4


def test_first_conversion_is_held_apart_from_the_second():
    values = ct.figures(entry(5171), twice(entry(5172), entry(5171)))
    assert (values["distance_codes"], values["first_distance_codes"]) == (0, 1)


def test_offset_shift_of_the_short_reset():
    values = ct.figures(entry(5171), twice(entry(5171), entry(5171, offset=930.446)))
    assert values["offset_shift_uv"] == pytest.approx(3.0)


def test_different_draws_fail():
    with pytest.raises(convert_figures.BenchLogError, match="different circuits"):
        ct.figures(entry(5171, offset=900.0), twice(entry(5171), entry(5171)))


@pytest.mark.parametrize("single, first, second", [
    (entry(5171, over=1), entry(5171), entry(5171)),
    (entry(5171), entry(5171), entry(5171, over=1)),
])
def test_over_fails(single, first, second):
    with pytest.raises(convert_figures.BenchLogError, match="OVER"):
        ct.figures(single, twice(first, second))


# ---------------------------------------------------------------- bench

@pytest.fixture
def bench_env(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return tmp_path


def test_bench_runs_both_decks_on_one_netlist(bench_env, monkeypatch, capsys):
    monkeypatch.setattr(convert_run, "simulate", lambda folder: entry(5171))
    monkeypatch.setattr(convert_run, "simulate_twice",
                        lambda folder: twice(entry(5171), entry(5172)))
    assert ct.main(["convert_twice.py"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["distance_codes"]) == 1
    for name in ("single", "twice"):
        folder = bench_env / name
        assert (folder / "sensor.spice").read_text() == ".param sensor = 500f\n"
        assert "reltol=3e-5" in (folder / "header.spice").read_text()
        assert (folder / "cells.spice").read_text() == f".include {bench_env / 'cells.spice'}\n"


def test_failed_run_fails(bench_env, monkeypatch, capsys):
    def failing(folder):
        raise convert_run.ConversionError("ngspice exited with 1")

    monkeypatch.setattr(convert_run, "simulate", lambda folder: entry(5171))
    monkeypatch.setattr(convert_run, "simulate_twice", failing)
    assert ct.main(["convert_twice.py"]) == 1
    assert "ngspice exited" in capsys.readouterr().err


def test_missing_environment_fails(bench_env, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert ct.main(["convert_twice.py"]) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_arguments_are_refused(capsys):
    assert ct.main(["convert_twice.py", "250"]) == 1
    assert "no arguments" in capsys.readouterr().err
