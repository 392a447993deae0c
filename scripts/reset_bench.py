#!/usr/bin/env python3
# =============================================================================
# reset_bench.py  --  sequencer reset test in Icarus
# =============================================================================

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT  = pathlib.Path(__file__).resolve().parents[1]
RTL   = ROOT / "rtl" / "arccap_sequencer.sv"
BENCH = ROOT / "benches" / "arccap_reset_tb.sv"
TOP   = "arccap_reset_tb"

FIGURES = ("checks", "unknown_outputs")


class BenchError(Exception):
    pass


def read_figures(output):
    """Counts printed by the testbench, each exactly once."""
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (.*)$", output, flags=re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{name} printed {len(found)} times")
        text = found[0].strip()
        if not re.fullmatch(r"\d+", text):
            raise BenchError(f"{name} is not a count: {text!r}")
        values[name] = int(text)
    if values["checks"] == 0:
        raise BenchError("the testbench checked no outputs")
    return values


def compile_bench(rtl, folder):
    image = folder / "reset.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", str(image), str(rtl), str(BENCH)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed:\n{result.stderr.strip()}")
    return image


def run_bench(image):
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"vvp failed with status {result.returncode}:\n"
                         f"{(result.stdout + result.stderr).strip()}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", type=pathlib.Path, default=RTL)
    arguments = parser.parse_args(argv)

    base = os.environ.get("SIGNOFF_DIR")
    folder = pathlib.Path(base) if base else ROOT / "build" / "reset"
    folder.mkdir(parents=True, exist_ok=True)

    try:
        output = run_bench(compile_bench(arguments.rtl, folder))
        values = read_figures(output)
    except (BenchError, OSError) as error:
        print(f"reset_bench: {error}", file=sys.stderr)
        return 1

    for line in output.splitlines():
        if line.startswith("unknown:") or "DONE" in line:
            print(line)
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
