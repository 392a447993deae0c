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
