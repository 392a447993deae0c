# =============================================================================
# test_measure_started.py  --  known answers of the bias start check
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
