# =============================================================================
# test_measure_leakage.py  --  known answers of the leaked charge measure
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
