# =============================================================================
# test_measure_saturation.py  --  known answers of the saturation margin measure
# =============================================================================

import re

import pytest

from spice_case import run_single as run_case

DEVICE = re.compile(r"(?m)^saturation_device: (\S+)\s*$")


@pytest.mark.parametrize("case, device, margin_mv", [("saturation_forward.sp", "m2", 200),
                                                     ("saturation_reverse.sp", "m2", 200),
                                                     ("saturation_pmos.sp", "m3", 100)])
def test_smallest_margin_and_its_device(tmp_path, case, device, margin_mv):
    output, figures = run_case(case, tmp_path)
    assert figures["saturation_mv"] == pytest.approx(margin_mv, abs=0.5), output
    assert DEVICE.findall(output) == [device], output


@pytest.mark.parametrize("case", ["saturation_unknown_device.sp", "saturation_missing_list.sp"])
def test_refuses(tmp_path, case):
    output, figures = run_case(case, tmp_path)
    assert re.search(r"(?m)^Error: measure_saturation:", output), output
    assert "saturation_mv" not in figures, figures
