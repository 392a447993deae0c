# =============================================================================
# test_convert_mismatch.py  --  one-draw calibration of the mismatch bench
# =============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

import convert_figures  # noqa: E402
import convert_mismatch as cm  # noqa: E402

CU = 10.0


def results(errors_ff=None, offsets_uv=None):
    """Five conversions on N = 128*Cs/Cu + 192; errors are whole codes of 0.078125 fF."""
    errors_ff = errors_ff or {}
    offsets_uv = offsets_uv or {}
    table = {}
    for sensor in cm.SENSORS_FF:
        reading = sensor + errors_ff.get(sensor, 0.0)
        table[sensor] = {"sensor_ff": sensor, "code": 128 * reading / CU + 192, "over": 0,
                         "done": 1, "offset_uv": offsets_uv.get(sensor, 812.5)}
    return table


def test_errors_come_from_the_draw_own_calibration():
    figures = cm.figures(results({40: 0.3125, 480: -0.078125}))
    assert figures["error_40_ff"] == pytest.approx(0.3125)
    assert figures["signed_480_ff"] == pytest.approx(-0.078125)
    assert figures["error_250_ff"] == pytest.approx(0.0)
    assert figures["gain_codes_per_ff"] == pytest.approx(12.8)
    assert figures["offset_uv"] == 812.5


@pytest.mark.parametrize("first, second", [(40, 480), (480, 40)])
def test_worst_error_in_both_orders(first, second):
    figures = cm.figures(results({first: 0.3125, second: -0.15625}))
    assert figures["error_max_ff"] == pytest.approx(0.3125)


def test_different_draws_fail():
    with pytest.raises(convert_figures.BenchLogError, match="different mismatch draws"):
        cm.figures(results(offsets_uv={250: 812.5 + 2 * cm.OFFSET_AGREEMENT_UV}))


def test_equal_draws_pass_with_their_spread():
    figures = cm.figures(results(offsets_uv={480: 812.5 + cm.OFFSET_AGREEMENT_UV / 2}))
    assert figures["offset_spread_uv"] == pytest.approx(cm.OFFSET_AGREEMENT_UV / 2)


def test_missing_calibration_point_fails():
    table = results()
    del table[500]
    with pytest.raises(convert_figures.BenchLogError):
        cm.figures(table)


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert cm.main(["convert_mismatch.py"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_garbled_sensor_list_fails(capsys):
    assert cm.main(["convert_mismatch.py", "0", "25O", "500"]) == 1
    assert "whole fF" in capsys.readouterr().err
