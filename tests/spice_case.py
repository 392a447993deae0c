# =============================================================================
# spice_case.py  --  runs a known-answer deck of tests/cases
# =============================================================================

import os
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def run_case(name, folder):
    """Run one deck in folder; return its output and every value of each figure."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    done = subprocess.run(["ngspice", "-b", str(CASES / name)], cwd=folder,
                          env=dict(os.environ, ROOT=str(ROOT)),
                          capture_output=True, text=True, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match[1], []).append(float(match[2]))
    return done.stdout + done.stderr, figures


def run_single(name, folder):
    """As run_case, with the last value of each figure."""
    output, figures = run_case(name, folder)
    return output, {key: values[-1] for key, values in figures.items()}
