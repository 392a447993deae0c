# =============================================================================
# test_measure_swing.py  --  known answers of the output swing measure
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
TANH_6DB = (1 - 10 ** -0.3) ** 0.5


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
