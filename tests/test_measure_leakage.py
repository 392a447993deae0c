# =============================================================================
# test_measure_leakage.py  --  known answers of the leaked charge measure
# =============================================================================

import re

import pytest

from spice_case import run_single as run_case


# 2 nA for 6 us at 1.8 V is 6.667 fF, whichever condition comes first
@pytest.mark.parametrize("case", ["leakage_first_small.sp", "leakage_first_large.sp"])
def test_worst_of_two_conditions(tmp_path, case):
    output, figures = run_case(case, tmp_path)
    assert figures["leakage_ff"] == pytest.approx(2e-9 * 6e-6 / 1.8 * 1e15, rel=1e-3), output


@pytest.mark.parametrize("case", ["leakage_missing_time.sp", "leakage_missing_currents.sp"])
def test_refuses(tmp_path, case):
    output, figures = run_case(case, tmp_path)
    assert re.search(r"(?m)^Error: measure_leakage:", output), output
    assert "leakage_ff" not in figures, figures
