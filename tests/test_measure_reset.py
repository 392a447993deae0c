# =============================================================================
# test_measure_reset.py  --  known answers of the reset residual measure
# =============================================================================

import re

import pytest

from spice_case import run_single as run_case


# 3 mV on 36.67 fF at 1.8 V is 0.06111 fF, whichever short reset comes first
@pytest.mark.parametrize("case", ["reset_first_small.sp", "reset_first_large.sp"])
def test_worst_of_two_resets(tmp_path, case):
    output, figures = run_case(case, tmp_path)
    assert figures["reset_residual_ff"] == pytest.approx(3e-3 * 11e-15 / 0.3 / 1.8 * 1e15, rel=1e-3), output


@pytest.mark.parametrize("case", ["reset_missing_probe.sp", "reset_unread_level.sp",
                                  "reset_missing_levels.sp"])
def test_refuses(tmp_path, case):
    output, figures = run_case(case, tmp_path)
    assert re.search(r"(?m)^Error: measure_reset:", output), output
    assert "reset_residual_ff" not in figures, figures
