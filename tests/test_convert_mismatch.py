# =============================================================================
# test_convert_mismatch.py  --  sensor arguments of the mismatch bench
# =============================================================================

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

import convert_mismatch as cm  # noqa: E402


def captured_bench(monkeypatch):
    calls = []

    def bench(program, sensors, timed=None, options=()):
        calls.append((program, sensors, timed, tuple(options)))
        return 0

    monkeypatch.setattr(cm.convert_set, "bench", bench)
    return calls


def test_arguments_become_labelled_sensors(monkeypatch):
    calls = captured_bench(monkeypatch)
    assert cm.main(["convert_mismatch.py", "0", "250", "500"]) == 0
    assert calls == [("convert_mismatch", {"0": 0, "250": 250, "500": 500}, None,
                      (cm.convert_run.TOLERANCE,))]


def test_default_sensors(monkeypatch):
    calls = captured_bench(monkeypatch)
    assert cm.main(["convert_mismatch.py"]) == 0
    assert list(calls[0][1].items()) == [("0", 0), ("40", 40), ("250", 250), ("480", 480),
                                         ("500", 500)]


def test_single_conversion_is_labelled_by_its_sensor(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(cm.convert_set, "convert",
                        lambda folder, label, sensor: calls.append((folder, label, sensor)))
    cm.convert(tmp_path, 480)
    assert calls == [(tmp_path, "480", 480)]


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert cm.main(["convert_mismatch.py"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_garbled_sensor_list_fails(capsys):
    assert cm.main(["convert_mismatch.py", "0", "25O", "500"]) == 1
    assert "whole fF" in capsys.readouterr().err


def test_conversions_run_at_the_converter_bench_tolerance(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr(cm.convert_set.convert_run, "simulate", lambda folder: {
        "sensor_ff": float(folder.name.removeprefix("sensor_")), "over": 0, "done": 1,
        "code": 192 + 12 * int(folder.name.removeprefix("sensor_")), "offset_uv": 10.0})
    assert cm.main(["convert_mismatch.py", "0", "250", "500"]) == 0
    for sensor in ("0", "250", "500"):
        assert "reltol=3e-5" in (tmp_path / f"sensor_{sensor}" / "header.spice").read_text()
    assert "error_max_ff = 0" in capsys.readouterr().out
