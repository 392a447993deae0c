# =============================================================================
# test_model_agree.py  --  calibrated reading of the agreement bench
# =============================================================================

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_agree    # noqa: E402
import model_bench    # noqa: E402
import model_figures  # noqa: E402


def test_reading_of_known_codes():
    # 0 fF at code 192, 500 fF at 6512, so 250 fF halfway reads 250 fF
    assert model_agree.reading_250({0.0: 192, 250.0: 3352, 500.0: 6512}) == pytest.approx(250.0)
    # one code high at 250 fF reads 500 / 6320 fF high
    assert model_agree.reading_250({0.0: 192, 250.0: 3353, 500.0: 6512}) == pytest.approx(250.0 + 500.0 / 6320)


def test_reading_follows_the_end_points():
    # the same middle code against a doubled span reads half as far
    assert model_agree.reading_250({0.0: 0, 250.0: 1000, 500.0: 4000}) == pytest.approx(125.0)


def test_falling_code_fails():
    with pytest.raises(model_figures.FigureError):
        model_agree.reading_250({0.0: 6512, 250.0: 3352, 500.0: 192})


def test_missing_point_fails():
    with pytest.raises(KeyError):
        model_agree.reading_250({0.0: 192, 500.0: 6512})


# ---------------------------------------------------------------- like with like

UNCALIBRATED = "model_ramp_span = 1024\nmodel_ramp_calibration_error = 0\nmodel_ramp_conversions = 3\n"


def test_uncalibrated_run_is_taken():
    model_agree.check_uncalibrated(UNCALIBRATED)


@pytest.mark.parametrize("text", [
    "model_ramp_pair = calup 60 188\n" + UNCALIBRATED,
    UNCALIBRATED.replace("1024", "1025"),
    UNCALIBRATED.replace("model_ramp_span = 1024\n", ""),
])
def test_calibrated_or_garbled_run_fails(text):
    with pytest.raises(model_bench.ModelError):
        model_agree.check_uncalibrated(text)


def test_uncalibrated_model_build(tmp_path):
    parameters = ROOT / "tests" / "cases" / "model_design.parameters"
    image = model_bench.compile_model(tmp_path, calibrate=False)
    listing = model_bench.write_sensors(tmp_path / "agree.sensors", model_agree.SENSORS_FF)
    codes = model_bench.convert(image, parameters, listing, tmp_path / "agree.codes", False, 1)
    model_agree.check_uncalibrated(model_bench.run_log(codes))
