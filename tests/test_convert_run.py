# =============================================================================
# test_convert_run.py  --  sensor include and timing figures of one conversion
# =============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

import convert_run  # noqa: E402


def log(conversion="18.502", power="0.465546"):
    return ("converter_one_sensor_ff = 250\nconverter_one_code = 3353\n"
            "converter_one_over = 0\nconverter_one_done = 1\n"
            "converter_one_offset_uv = 758.0\n"
            f"conversion_us = {conversion}\npower_mw = {power}\n")


@pytest.mark.parametrize("sensor, line", [
    (40, ".param sensor = 40f\n"),
    (208.6, ".param sensor = 208.6f\n"),
    ("46.45*cu_cell", ".param sensor = {46.45*cu_cell}\n"),
])
def test_sensor_include(tmp_path, sensor, line):
    folder = convert_run.prepare(tmp_path / "run", ["* header"], [], sensor)
    assert (folder / "sensor.spice").read_text() == line


def test_timing_is_read():
    figures = convert_run.read_converter(log())
    assert (figures["conversion_us"], figures["power_mw"]) == (18.502, 0.465546)


def test_timing_may_be_absent():
    text = log().replace("conversion_us = 18.502\npower_mw = 0.465546\n", "")
    assert "conversion_us" not in convert_run.read_converter(text)


@pytest.mark.parametrize("text", [log(power="0.46x"), log(conversion="nan"), log(power="$&power_mw")])
def test_bad_timing_fails(text):
    with pytest.raises(convert_run.ConversionError):
        convert_run.read_converter(text)


# ---------------------------------------------------------------- sequencer include

def test_bank_keeps_its_span_by_default(tmp_path):
    folder = convert_run.prepare(tmp_path / "run", ["* header"], [], 40)
    assert (folder / "sequencer.spice").read_text() == (
        ".param start_at = 2u\n"
        '.model sequencer_bank d_cosim simulation="ivlng" sim_args=["arccap_bank1.vvp"]\n')
    assert (folder / "arccap_bank1.vvp").resolve() == convert_run.BANK.resolve()


def test_loaded_span_waits_for_the_division(tmp_path):
    image = tmp_path / "other.vvp"
    image.write_text("")
    folder = convert_run.prepare(tmp_path / "run", ["* header"], [], 40, image=image, span=1026)
    assert (folder / "sequencer.spice").read_text() == (
        ".param start_at = 24u\n"
        '.model sequencer_bank d_cosim simulation="ivlng" sim_args=["other.vvp", "+span=1026"]\n')
    assert (folder / "other.vvp").is_symlink()


@pytest.mark.parametrize("span", [959, 1089, 1026.0, "1026", True, -1024])
def test_span_outside_the_window_or_not_whole_fails(tmp_path, span):
    with pytest.raises(convert_run.ConversionError, match="loaded span"):
        convert_run.prepare(tmp_path / "run", ["* header"], [], 40, span=span)


# ---------------------------------------------------------------- span load

def test_named_span_must_be_loaded(tmp_path):
    folder = convert_run.prepare(tmp_path / "run", ["* header"], [], 40, span=1025)
    include = folder / "sequencer.spice"
    convert_run.check_load(include, "arccap_bank: converter 0 loaded SPAN 1025\n")
    with pytest.raises(convert_run.ConversionError, match="never loaded SPAN 1025"):
        convert_run.check_load(include, "arccap_bank: converter 0 loaded SPAN 1024\n")


def test_bank_span_needs_no_load(tmp_path):
    folder = convert_run.prepare(tmp_path / "run", ["* header"], [], 40)
    convert_run.check_load(folder / "sequencer.spice", "")


def test_missing_sequencer_include_fails(tmp_path):
    with pytest.raises(convert_run.ConversionError, match="no sequencer include"):
        convert_run.check_load(tmp_path / "sequencer.spice", "")


# ---------------------------------------------------------------- runs shared by benches

class FakeNgspice:
    """Stands in for ngspice: counts its runs and prints the sensor line."""

    def __init__(self, returncode=0):
        self.runs = []
        self.returncode = returncode

    def __call__(self, command, cwd, env, capture_output, text):
        folder = pathlib.Path(cwd)
        self.runs.append(folder)
        (folder / "waves.txt").write_text(f"waves of {folder.name}\n")
        sensor = (folder / "sensor.spice").read_text()
        return type("Result", (), {"stdout": f"printed {sensor}", "stderr": "",
                                   "returncode": self.returncode})()


@pytest.fixture
def shared(tmp_path, monkeypatch):
    """Two benches' corner folders under one sign-off run, and a fake ngspice."""
    spec = tmp_path / "spec"
    monkeypatch.setenv("SIGNOFF_DIR", str(spec / "convert" / "tt"))
    image = tmp_path / "bank.vvp"
    image.write_text("image")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* The cells of bench convert\nR1 a b 1k\n")
    other = tmp_path / "other.spice"
    other.write_text("* The cells of bench agree\nR1 a b 1k\n")
    fake = FakeNgspice()
    monkeypatch.setattr(convert_run.subprocess, "run", fake)

    def folder(name, sensor, cells=netlist):
        return convert_run.prepare(tmp_path / name, ["* header"], [cells], sensor, image=image)
    return spec, fake, folder, other


def test_same_run_is_simulated_once(shared):
    spec, fake, folder, other = shared
    first = folder("convert_0", 0)
    second = folder("agree_0", 0.0, cells=other)
    assert convert_run.run_deck(first, convert_run.DECK) == "printed .param sensor = 0f\n"
    assert convert_run.run_deck(second, convert_run.DECK) == "printed .param sensor = 0f\n"
    assert fake.runs == [first]
    assert (second / "run.log").read_text().startswith(f"* the same run as {first.resolve()}")
    assert (second / "waves.txt").read_text() == "waves of convert_0\n"
    assert (spec / convert_run.SHARED_FOLDER).is_dir()


def test_other_sensor_or_deck_is_simulated_again(shared):
    _, fake, folder, _ = shared
    low, high = folder("low", 0), folder("high", 500)
    for run in (low, high):
        convert_run.run_deck(run, convert_run.DECK)
    convert_run.run_deck(folder("twice", 0), convert_run.TWICE_DECK)
    assert len(fake.runs) == 3


def test_failed_run_is_not_kept(shared):
    _, fake, folder, _ = shared
    fake.returncode = 1
    with pytest.raises(convert_run.ConversionError):
        convert_run.run_deck(folder("first", 0), convert_run.DECK)
    fake.returncode = 0
    convert_run.run_deck(folder("second", 0), convert_run.DECK)
    assert len(fake.runs) == 2


def test_nothing_is_shared_outside_a_signoff_run(shared, monkeypatch):
    spec, fake, folder, _ = shared
    monkeypatch.delenv("SIGNOFF_DIR")
    for name in ("first", "second"):
        convert_run.run_deck(folder(name, 0), convert_run.DECK)
    assert len(fake.runs) == 2
    assert not spec.exists()


def test_missing_include_or_image_fails(shared):
    _, _, folder, _ = shared
    run = folder("run", 0)
    (run / "sequencer.spice").write_text(".param start_at = 2u\n")
    with pytest.raises(convert_run.ConversionError, match="no sequencer image"):
        convert_run.run_deck(run, convert_run.DECK)
    (run / "cells.spice").write_text(".include /nowhere/netlist.spice\n")
    with pytest.raises(convert_run.ConversionError, match="cannot read"):
        convert_run.run_deck(run, convert_run.DECK)
