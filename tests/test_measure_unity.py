# =============================================================================
# test_measure_unity.py  --  known answers of the unity-gain measure
# =============================================================================

import re

import pytest

from spice_case import run_single as run_case


def test_one_pole_crosses_at_its_gain_bandwidth(tmp_path):
    output, figures = run_case("unity_one_pole.sp", tmp_path)
    assert figures["unity_khz"] == pytest.approx(999.9995, rel=2e-3), output


def test_two_poles_cross_below_the_gain_bandwidth(tmp_path):
    output, figures = run_case("unity_two_pole.sp", tmp_path)
    assert figures["unity_khz"] == pytest.approx(308.34, rel=2e-3), output


@pytest.mark.parametrize("case", ["unity_below_one.sp", "unity_never_falls.sp",
                                  "unity_missing_gain.sp"])
def test_refuses(tmp_path, case):
    output, figures = run_case(case, tmp_path)
    assert re.search(r"(?m)^Error: measure_unity:", output), output
    assert "unity_khz" not in figures, figures
