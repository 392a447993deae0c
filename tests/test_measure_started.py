# =============================================================================
# test_measure_started.py  --  known answers of the bias start check
# =============================================================================

import re

import pytest

from spice_case import run_single as run_case


def test_biased_levels_pass(tmp_path):
    output, figures = run_case("started_live.sp", tmp_path)
    assert figures["started"] == 1, output
    assert "Error" not in output, output


# a dead mirror, levels swapped between the two lines, and a missing input
@pytest.mark.parametrize("case", ["started_dead.sp", "started_swapped.sp", "started_missing.sp"])
def test_refuses(tmp_path, case):
    output, figures = run_case(case, tmp_path)
    assert re.search(r"(?m)^Error: measure_started:", output), output
    assert figures["started"] == 0, figures
