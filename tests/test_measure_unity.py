# =============================================================================
# test_measure_unity.py  --  known answers of the unity-gain measure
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
