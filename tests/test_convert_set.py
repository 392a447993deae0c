# =============================================================================
# test_convert_set.py  --  named conversion sets against a stand-in simulator
# =============================================================================

import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

import convert_figures  # noqa: E402
import convert_run  # noqa: E402
import convert_set as cs  # noqa: E402

CU_FF = 10.125
EXPRESSION = re.compile(r"^\{([0-9.]+)\*cu_cell\}$")


def sensor_ff(folder):
    value = (folder / "sensor.spice").read_text().split("=", 1)[1].strip()
    match = EXPRESSION.match(value)
    if match:
        return float(match[1]) * CU_FF
    return float(value.removesuffix("f"))


def stand_in(errors=None, failing=None, offsets=None):
    """Ideal converter N = 128*Cs/Cu + 192, off by whole codes where asked."""
    errors = errors or {}
    offsets = offsets or {}

    def simulate(folder):
        label = folder.name.removeprefix("sensor_")
        if label == failing:
            raise convert_run.ConversionError(f"ngspice exited with 1; see {folder}/run.log")
        sensor = sensor_ff(folder)
        return {"sensor_ff": sensor, "code": round(128 * sensor / CU_FF + 192) + errors.get(label, 0),
                "over": 0, "done": 1, "offset_uv": offsets.get(label, 812.5),
                "conversion_us": 18 + sensor / 1000, "power_mw": 0.4 + sensor / 10000}

    return simulate


@pytest.fixture
def bench_env(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return tmp_path


PAIRS = pathlib.Path(__file__).resolve().parent / "cases" / "pair_known.txt"


def run_set(monkeypatch, capsys, name, pairs=PAIRS, **faults):
    monkeypatch.setattr(convert_run, "simulate", stand_in(**faults))
    monkeypatch.setattr(cs.pair_bench, "transistor_run", lambda folder: pairs.read_text())
    status = cs.main(["convert_set.py", name])
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.splitlines())
    return status, {key: float(value) for key, value in printed.items()}, captured.err


def gain():
    return (round(128 * 500 / CU_FF + 192) - 192) / 500


# ---------------------------------------------------------------- known answers

def test_convert_set_gives_the_rows_figures(bench_env, monkeypatch, capsys):
    status, figures, _ = run_set(monkeypatch, capsys, "convert", errors={"250": 13})
    assert status == 0
    assert figures["signed_250_ff"] == pytest.approx(13 / gain(), abs=0.05)
    assert figures["error_250_ff"] == figures["error_max_ff"] == pytest.approx(1.03, abs=0.05)
    assert figures["error_40_ff"] < 0.05 and figures["error_480_ff"] < 0.05
    assert figures["conversion_us"] == pytest.approx(18.25)
    assert figures["power_mw"] == pytest.approx(0.425)
    assert figures["headroom_ff"] == pytest.approx(192 / gain(), rel=1e-3)
    assert figures["offset_spread_uv"] == 0 and figures["over_count"] == 0
    assert "reltol=3e-5" in (bench_env / "sensor_0" / "header.spice").read_text()


def test_review_cases_and_the_recover_sensor_from_the_corner(bench_env, monkeypatch, capsys):
    status, figures, _ = run_set(monkeypatch, capsys, "convert", errors={"recover": -4})
    assert status == 0
    assert (bench_env / "sensor_recover" / "sensor.spice").read_text() == \
        ".param sensor = {46.45*cu_cell}\n"
    assert figures["signed_recover_ff"] == pytest.approx(-4 / gain(), abs=0.05)
    assert figures["error_208_ff"] < 0.05 and figures["error_258_ff"] < 0.05
    # the review's cases stay out of the specification's worst error
    assert figures["error_max_ff"] < 0.05


@pytest.mark.parametrize("errors, worst", [
    ({"40": 5, "480": -2}, "40"),
    ({"40": 2, "480": -5}, "480"),
])
def test_worst_error_in_both_orders(bench_env, monkeypatch, capsys, errors, worst):
    status, figures, _ = run_set(monkeypatch, capsys, "convert", errors=errors)
    assert status == 0
    assert figures["error_max_ff"] == figures[f"error_{worst}_ff"]
    assert figures["error_max_ff"] == pytest.approx(5 / gain(), abs=0.05)


def test_tolerance_is_added_only_when_asked(bench_env, monkeypatch, capsys):
    monkeypatch.setattr(convert_run, "simulate", stand_in())
    assert cs.bench("convert_mismatch", {"0": 0, "250": 250, "500": 500}) == 0
    assert "reltol" not in (bench_env / "sensor_250" / "header.spice").read_text()
    assert "conversion_us" not in capsys.readouterr().out


def test_each_set_holds_its_calibration_and_timed_conversion():
    for name, sensors in cs.SETS.items():
        timed = {cs.TIMED[name]} - {None}
        assert {"0", "500"} | timed <= set(sensors)


# ---------------------------------------------------------------- failures

def test_missing_calibration_point_fails(bench_env, monkeypatch, capsys):
    monkeypatch.setitem(cs.SETS, "convert", {"0": 0, "40": 40, "250": 250})
    status, figures, error = run_set(monkeypatch, capsys, "convert")
    assert status == 1 and not figures
    assert "500" in error


def test_failed_conversion_fails(bench_env, monkeypatch, capsys):
    status, figures, error = run_set(monkeypatch, capsys, "convert", failing="480")
    assert status == 1 and not figures
    assert "ngspice exited" in error


def test_different_circuits_fail(bench_env, monkeypatch, capsys):
    offsets = {"250": 812.5 + 2 * cs.OFFSET_AGREEMENT_UV}
    status, figures, error = run_set(monkeypatch, capsys, "convert", offsets=offsets)
    assert status == 1 and not figures
    assert "different circuits" in error


def test_offsets_within_agreement_pass(bench_env, monkeypatch, capsys):
    offsets = {"480": 812.5 + cs.OFFSET_AGREEMENT_UV / 2}
    status, figures, _ = run_set(monkeypatch, capsys, "convert", offsets=offsets)
    assert status == 0
    assert figures["offset_spread_uv"] == pytest.approx(cs.OFFSET_AGREEMENT_UV / 2)


def test_timed_conversion_without_timing_fails():
    results = {label: {"sensor_ff": float(label), "code": 192 + 12 * int(label), "over": 0,
                       "done": 1, "offset_uv": 0.0} for label in ("0", "250", "500")}
    with pytest.raises(convert_figures.BenchLogError, match="conversion_us"):
        cs.figures(results, "250")


@pytest.mark.parametrize("argv", [["convert_set.py"], ["convert_set.py", "nokit"],
                                  ["convert_set.py", "convert", "convert"]])
def test_unknown_set_fails(argv, capsys):
    assert cs.main(argv) == 1
    assert "name one set" in capsys.readouterr().err


def test_missing_environment_fails(bench_env, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER")
    assert cs.main(["convert_set.py", "convert"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_worst_of_a_missing_conversion_fails():
    results = {label: {"sensor_ff": float(label), "code": 192 + 12 * int(label), "over": 0,
                       "done": 1, "offset_uv": 0.0} for label in ("0", "250", "500")}
    with pytest.raises(convert_figures.BenchLogError, match="40"):
        cs.figures(results, None, ("40", "250"))


# ---------------------------------------------------------------- boundary set and workers

@pytest.mark.parametrize("errors, worst", [
    ({"397_3": -2, "398_0": 3}, "398_0"),
    ({"397_3": -3, "398_0": 2}, "397_3"),
])
def test_boundary_set_in_both_orders(bench_env, monkeypatch, capsys, errors, worst):
    status, figures, _ = run_set(monkeypatch, capsys, "boundary", errors=errors)
    assert status == 0
    assert figures["error_max_ff"] == figures[f"error_{worst}_ff"]
    assert figures["error_max_ff"] == pytest.approx(3 / gain(), abs=0.05)
    assert figures["signed_398_0_ff"] * errors["398_0"] > 0
    assert figures["error_393_2_ff"] < 0.05 and figures["error_402_1_ff"] < 0.05
    assert "conversion_us" not in figures
    assert (bench_env / "sensor_399_1" / "sensor.spice").read_text() == ".param sensor = 399.1f\n"


def test_boundary_set_loads_the_span_of_the_pairs(bench_env, monkeypatch, capsys):
    status, figures, _ = run_set(monkeypatch, capsys, "boundary")
    assert status == 0
    # spans of 128.3, 127.9 and 128.2 codes give 1025.07 eighths
    assert figures["pair_span_codes"] == pytest.approx(128.133, abs=1e-3)
    assert figures["loaded_span_eighths"] == 1025
    for label in cs.SETS["boundary"]:
        include = (bench_env / f"sensor_{label}" / "sequencer.spice").read_text()
        assert '"+span=1025"' in include and "start_at = 24u" in include


def test_convert_set_keeps_the_bank_span(bench_env, monkeypatch, capsys):
    status, figures, _ = run_set(monkeypatch, capsys, "convert")
    assert status == 0 and "loaded_span_eighths" not in figures
    assert "+span" not in (bench_env / "sensor_250" / "sequencer.spice").read_text()


def test_boundary_set_fails_on_a_clipped_pair(bench_env, monkeypatch, capsys):
    clipped = PAIRS.parent / "pair_clipped.txt"
    status, _, error = run_set(monkeypatch, capsys, "boundary", pairs=clipped)
    assert status == 1 and "clipped" in error


def test_boundary_values_straddle_397_65_ff():
    values = [cs.SETS["boundary"][label] for label in cs.WORST_OF["boundary"]]
    assert sum(value < 397.65 for value in values) == sum(value > 397.65 for value in values) == 3
    assert all(abs(value - 397.65) <= 5 for value in values)


@pytest.mark.parametrize("text, count, expected", [("", 8, 8), ("3", 8, 3), ("20", 6, 6), ("1", 8, 1)])
def test_workers(monkeypatch, text, count, expected):
    monkeypatch.setenv("CONVERT_WORKERS", text)
    assert cs.workers(count) == expected


@pytest.mark.parametrize("text", ["0", "-2", "three", "2.5"])
def test_garbled_workers_fail(bench_env, monkeypatch, capsys, text):
    monkeypatch.setenv("CONVERT_WORKERS", text)
    status, figures, error = run_set(monkeypatch, capsys, "convert")
    assert status == 1 and not figures
    assert "CONVERT_WORKERS" in error


def test_workers_limit_the_conversions_at_once(bench_env, monkeypatch, capsys):
    import threading
    import time

    running, peak, lock = [0], [0], threading.Lock()
    simulate = stand_in()

    def counted(folder):
        with lock:
            running[0] += 1
            peak[0] = max(peak[0], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        return simulate(folder)

    monkeypatch.setenv("CONVERT_WORKERS", "3")
    monkeypatch.setattr(convert_run, "simulate", counted)
    assert cs.main(["convert_set.py", "convert"]) == 0
    assert peak[0] == 3
