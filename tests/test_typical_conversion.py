# =============================================================================
# test_typical_conversion.py  --  code reading of the typical run
# =============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

import typical_conversion as tc  # noqa: E402


def log(code="3353", done="1", over="0"):
    return (f"noise\nconverter_250_code = {code}\nconverter_250_over = {over}\n"
            f"converter_250_done = {done}\nend\n")


def test_code_and_capacitance():
    code, over = tc.read_code(log())
    assert (code, over) == (3353, 0)
    assert tc.capacitance_ff(3353) == pytest.approx(250.0, abs=0.05)
    assert tc.capacitance_ff(192) == 0


def test_capacitance_grows_with_code():
    assert tc.capacitance_ff(6513) == pytest.approx(500.0, abs=0.05)
    assert tc.capacitance_ff(192 + 128) == pytest.approx(tc.CU_FF)


def test_over_flag_is_read():
    assert tc.read_code(log(over="1"))[1] == 1


@pytest.mark.parametrize("text", [
    "nothing printed\n",
    log(code="33x"),
    log(done="0"),
    log(code="9000"),
    log(code="12.5"),
])
def test_bad_logs_fail(text):
    with pytest.raises(tc.ConversionError):
        tc.read_code(text)


def test_composed_deck_has_models_and_no_root_marker():
    text = tc.compose("title line\n.include $ROOT/cells/x.spice\n.end\n")
    assert text.startswith("title line\n")
    assert "$ROOT" not in text
    assert "parameters_fet_tt.spice" in text
    assert ".param vdd=1.8" in text
