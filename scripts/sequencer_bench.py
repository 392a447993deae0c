#!/usr/bin/env python3
# =============================================================================
# sequencer_bench.py  --  sequencer testbench on the model, both schedules
# =============================================================================

import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = ["rtl/arccap_sequencer.sv", "model/arccap_model.sv", "benches/sequencer_tb.sv"]
SUITES = {
    "design": "tests/cases/model_design.parameters",
    "skewed": "tests/cases/model_skewed.parameters",
}
SETTLE_CYCLES = (0, 1)

FIGURE = re.compile(r"^failures = (\S*)$")
CHECKS = re.compile(r"^checks = (\S*)$")


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- reading

def read_count(text, pattern, name):
    values = [match.group(1) for match in map(pattern.match, text.splitlines()) if match]
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(values)}")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"garbled figure '{name} = {values[0]}'")
    return int(values[0])


def read_failures(text):
    """Failure count of one bench run, checked against its FAIL lines."""
    failures = read_count(text, FIGURE, "failures")
    if read_count(text, CHECKS, "checks") == 0:
        raise BenchError("the bench made no checks")
    listed = sum(1 for line in text.splitlines() if line.startswith("FAIL "))
    if listed != failures:
        raise BenchError(f"the bench counts {failures} failures but lists {listed}")
    return failures


# ---------------------------------------------------------------- runs

def compile_bench(root, folder, settle_cycles):
    image = pathlib.Path(folder) / f"sequencer_tb_{settle_cycles}.vvp"
    command = ["iverilog", "-g2012", "-s", "sequencer_tb",
               f"-Psequencer_tb.SETTLE_CYCLES={settle_cycles}", "-o", str(image),
               *(str(pathlib.Path(root) / source) for source in SOURCES)]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"iverilog cannot run: {error}")
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def run_suite(root, image, suite, log):
    parameters = pathlib.Path(root) / SUITES[suite]
    command = ["vvp", "-n", str(image), f"+suite={suite}", f"+parameters={parameters}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"vvp cannot run: {error}")
    text = result.stdout + result.stderr
    pathlib.Path(log).write_text(text)
    if result.returncode != 0 or "FATAL" in text:
        raise BenchError(f"vvp failed with {result.returncode}; see {log}")
    return result.stdout


def bench_failures(root, folder):
    """Sum of the failures over both schedules and both parameter sets."""
    folder = pathlib.Path(folder)
    total = 0
    for settle_cycles in SETTLE_CYCLES:
        image = compile_bench(root, folder, settle_cycles)
        for suite in SUITES:
            log = folder / f"sequencer_{suite}_{settle_cycles}.log"
            output = run_suite(root, image, suite, log)
            try:
                failures = read_failures(output)
            except BenchError as error:
                raise BenchError(f"{error}; see {log}")
            for line in output.splitlines():
                if line.startswith("FAIL "):
                    print(f"settle {settle_cycles}, {suite}: {line}", file=sys.stderr)
            total += failures
    return total


def main():
    try:
        if os.environ.get("SIGNOFF_DIR"):
            total = bench_failures(ROOT, os.environ["SIGNOFF_DIR"])
        else:
            with tempfile.TemporaryDirectory() as folder:
                total = bench_failures(ROOT, folder)
    except BenchError as error:
        print(f"sequencer_bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
