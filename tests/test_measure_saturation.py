# =============================================================================
# test_measure_saturation.py  --  known answers of the saturation margin measure
# =============================================================================

import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
DEVICE = re.compile(r"(?m)^saturation_device: (\S+)\s*$")


def run_case(name, folder):
    """Run one deck of tests/cases; return its output and its figures."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    done = subprocess.run(["ngspice", "-b", str(CASES / name)], cwd=folder,
                          env=dict(os.environ, ROOT=str(ROOT)),
                          capture_output=True, text=True, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return done.stdout + done.stderr, figures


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
