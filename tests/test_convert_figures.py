# =============================================================================
# test_convert_figures.py  --  two-point calibration on known codes
# =============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

import convert_figures as cf  # noqa: E402

CU = 10.125


def ideal_code(sensor_ff, cu=CU):
    return round(128 * sensor_ff / cu + 192)


def table_for(points, over=None):
    over = over or {}
    return {label: {"sensor_ff": sensor, "code": code, "over": over.get(label, 0), "done": 1}
            for label, sensor, code in points}


def run(table):
    return cf.calibrate(cf.converters(table))


# ---------------------------------------------------------------- known answers

def test_ideal_codes_read_back_within_half_a_code():
    points = [(str(s), s, ideal_code(s)) for s in (0, 40, 250, 480, 500)]
    result = run(table_for(points))
    assert result["gain_codes_per_ff"] == pytest.approx(128 / CU, rel=2e-3)
    for label in ("40", "250", "480"):
        assert result[f"error_{label}_ff"] < 0.5 * CU / 128


def test_known_error_has_its_size_and_sign():
    # 250 fF reads 13 codes high: 13 / 12.64 codes per fF = 1.03 fF
    points = [(str(s), s, ideal_code(s)) for s in (0, 40, 250, 480, 500)]
    points[2] = ("250", 250, ideal_code(250) + 13)
    result = run(table_for(points))
    gain = result["gain_codes_per_ff"]
    assert result["signed_250_ff"] == pytest.approx(13 / gain, abs=0.05)
    assert result["signed_250_ff"] > 0
    assert result["error_250_ff"] == pytest.approx(1.03, abs=0.05)

    points[2] = ("250", 250, ideal_code(250) - 13)
    assert run(table_for(points))["signed_250_ff"] < 0


def test_gain_error_is_removed_by_calibration():
    # a converter with half the nominal gain still reads true after calibration
    points = [(str(s), s, round(64 * s / CU + 192)) for s in (0, 40, 250, 480, 500)]
    result = run(table_for(points))
    assert result["gain_codes_per_ff"] == pytest.approx(64 / CU, rel=3e-3)
    assert result["error_max_ff"] < CU / 64


def test_headroom_takes_the_nearer_end():
    low_end = [("0", 0, 192), ("500", 500, 6512), ("40", 40, 698)]
    result = run(table_for(low_end))
    assert result["headroom_ff"] == pytest.approx(192 / result["gain_codes_per_ff"])

    high_end = [("0", 0, 1900), ("500", 500, 8091), ("40", 40, 2395)]
    result = run(table_for(high_end))
    assert result["headroom_ff"] == pytest.approx(100 / result["gain_codes_per_ff"])


def test_worst_error_is_picked_in_either_order():
    base = {s: ideal_code(s) for s in (0, 40, 250, 480, 500)}
    first = {**base, 40: base[40] + 5, 480: base[480] - 2}
    second = {**base, 40: base[40] + 2, 480: base[480] - 5}
    for codes, worst in ((first, "40"), (second, "480")):
        result = run(table_for([(str(s), s, c) for s, c in codes.items()]))
        assert result["error_max_ff"] == result[f"error_{worst}_ff"]
        assert result["error_max_ff"] == pytest.approx(5 / result["gain_codes_per_ff"], abs=0.05)


def test_over_flags_are_counted():
    points = [(str(s), s, ideal_code(s)) for s in (0, 250, 500)]
    assert run(table_for(points, over={"250": 1}))["over_count"] == 1


# ---------------------------------------------------------------- bad input fails

def test_missing_calibration_point_fails():
    with pytest.raises(cf.BenchLogError):
        run(table_for([("0", 0, 192), ("250", 250, 3352)]))


def test_missing_field_fails():
    table = table_for([(str(s), s, ideal_code(s)) for s in (0, 250, 500)])
    del table["250"]["done"]
    with pytest.raises(cf.BenchLogError):
        run(table)


def test_missing_done_fails():
    table = table_for([(str(s), s, ideal_code(s)) for s in (0, 250, 500)])
    table["250"]["done"] = 0
    with pytest.raises(cf.BenchLogError, match="DONE"):
        run(table)


def test_code_outside_thirteen_bits_fails():
    with pytest.raises(cf.BenchLogError):
        run(table_for([("0", 0, 192), ("250", 250, 9000), ("500", 500, 6512)]))


def test_falling_calibration_fails():
    with pytest.raises(cf.BenchLogError):
        run(table_for([("0", 0, 6512), ("250", 250, 3352), ("500", 500, 192)]))
