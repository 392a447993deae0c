# =============================================================================
# test_sequencer.py  --  Icarus testbench of the sequencer
# =============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "arccap_sequencer.sv", ROOT / "tests" / "arccap_sequencer_tb.sv"]
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")


def run_bench(folder, settle_cycles):
    image = folder / f"sequencer_{settle_cycles}.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", f"-Parccap_sequencer_tb.SETTLE_CYCLES={settle_cycles}",
         "-o", str(image), *map(str, SOURCES)],
        capture_output=True, text=True)
    assert build.returncode == 0, f"iverilog failed:\n{build.stderr}"

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    assert run.returncode == 0, f"vvp failed:\n{run.stderr}"
    return run.stdout


# 22-cycle schedule with one settling cycle before coarse decisions 2 to 5
@pytest.mark.parametrize("settle_cycles", [0, 1])
def test_sequencer_bench(tmp_path, settle_cycles):
    output = run_bench(tmp_path, settle_cycles)
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    summaries = [SUMMARY.match(line) for line in lines]
    summaries = [match for match in summaries if match]
    assert summaries, f"no summary line in the bench output:\n{output}"

    passed, failed = map(int, summaries[-1].groups())
    failures = [line for line in lines if line.startswith("FAIL")]
    assert failed == 0 and not failures, "\n".join(failures)
    assert passed > 0
