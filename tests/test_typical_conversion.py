# =============================================================================
# test_typical_conversion.py  --  single-conversion run folder and log
# =============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

import convert_run  # noqa: E402
import typical_conversion as tc  # noqa: E402


def log(code="3353", done="1", over="0", offset="758.0"):
    return (f"noise\nconverter_one_sensor_ff = 250\nconverter_one_code = {code}\n"
            f"converter_one_over = {over}\nconverter_one_done = {done}\n"
            f"converter_one_offset_uv = {offset}\nend\n")


def test_code_and_capacitance():
    figures = convert_run.read_converter(log())
    assert (figures["code"], figures["over"], figures["offset_uv"]) == (3353, 0, 758.0)
    assert tc.capacitance_ff(3353) == pytest.approx(250.0, abs=0.05)
    assert tc.capacitance_ff(192) == 0


def test_capacitance_grows_with_code():
    assert tc.capacitance_ff(6513) == pytest.approx(500.0, abs=0.05)
    assert tc.capacitance_ff(192 + 128) == pytest.approx(tc.CU_FF)


def test_over_flag_is_read():
    assert convert_run.read_converter(log(over="1"))["over"] == 1


@pytest.mark.parametrize("text", [
    "nothing printed\n",
    log(code="33x"),
    log(done="0"),
    log(code="9000"),
    log(code="12.5"),
    log().replace("converter_one_offset_uv = 758.0\n", ""),
])
def test_bad_logs_fail(text):
    with pytest.raises(convert_run.ConversionError):
        convert_run.read_converter(text)


def test_run_folder_holds_the_deck_includes(tmp_path):
    folder = convert_run.prepare(tmp_path / "run", tc.header(), ["/cells/a.spice"], 40)
    assert (folder / "sensor.spice").read_text() == ".param sensor = 40f\n"
    assert (folder / "cells.spice").read_text() == ".include /cells/a.spice\n"
    header = (folder / "header.spice").read_text()
    assert "parameters_fet_tt.spice" in header and ".param vdd=1.8" in header
    assert (folder / "arccap_bank1.vvp").is_symlink()
