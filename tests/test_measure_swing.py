# =============================================================================
# test_measure_swing.py  --  known answers of the output swing measure
# =============================================================================

import re

import pytest

from spice_case import run_single as run_case

TANH_6DB = (1 - 10 ** -0.3) ** 0.5


# the two cases swap the upper and lower scales, so a swapped end shows
@pytest.mark.parametrize("case, upper, lower", [("swing_wide_top.sp", 0.6, 0.4),
                                                ("swing_wide_bottom.sp", 0.4, 0.6)])
def test_uneven_tanh_ends(tmp_path, case, upper, lower):
    output, figures = run_case(case, tmp_path)
    assert figures["swing_high_v"] == pytest.approx(0.9 + upper * TANH_6DB, abs=1e-3), output
    assert figures["swing_low_v"] == pytest.approx(0.9 - lower * TANH_6DB, abs=1e-3), output


@pytest.mark.parametrize("case", ["swing_flat_bottom.sp", "swing_falling.sp",
                                  "swing_missing_gain.sp"])
def test_refuses(tmp_path, case):
    output, figures = run_case(case, tmp_path)
    assert re.search(r"(?m)^Error: measure_swing:", output), output
    assert "swing_high_v" not in figures and "swing_low_v" not in figures, figures
