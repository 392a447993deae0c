#!/usr/bin/env python3
# =============================================================================
# flow.py  --  OpenROAD flow and timing figures of the sequencer
# =============================================================================

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT     = pathlib.Path(__file__).resolve().parents[1]
FLOW_DIR = ROOT / "flow"
CONFIG   = FLOW_DIR / "config.mk"
SDC      = FLOW_DIR / "constraint.sdc"
STA      = FLOW_DIR / "sta.tcl"
POWER    = FLOW_DIR / "power.tcl"
DESIGN   = "arccap_sequencer"
PLATFORM = "sky130hd"
# The flow starts about 11 minutes into the sign-off, after the locked rows'
# benches ahead of it, and its detailed routing (about 11 minutes of CPU)
# ended the whole run with two threads, so it takes four.
THREADS  = 4

# slow and fast must match SLOW_LIB_FILES and FAST_LIB_FILES in the config
LIBERTY = {
    "slow":    "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast":    "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "typical": "sky130_fd_sc_hd__tt_025C_1v80.lib",
}

FINISH_COUNTS = ("max slew", "max fanout", "max cap", "setup", "hold")


class FlowError(Exception):
    pass


# ---------------------------------------------------------------- report reading

def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is not finite: {text!r}")
    return value


def count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"{what} is not a count: {text!r}")
    return int(text)


def matches(pattern, text, what):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if not found:
        raise FlowError(f"no {what} in the report")
    return found


def route_violations(log):
    """Violations left by the last pass of the detailed router."""
    return count(matches(r"Number of violations = (\S+?)\.?$", log, "routing violation count")[-1],
                 "routing violation count")


def antenna_violations(log):
    """Nets that break the antenna rule in the check after routing."""
    return count(matches(r"Found (\S+) net violations", log, "antenna check")[-1],
                 "antenna violation count")


def layout_violations(report):
    """Items in the KLayout DRC database, as the flow's drc target counts them."""
    return count(report.strip(), "layout DRC count")


def finish_violations(report):
    """Sum of the violation counts that the flow's final report lists."""
    total = 0
    for name in FINISH_COUNTS:
        text = matches(rf"^{name} violation count (\S+)\s*$", report, f"{name} violation count")[-1]
        total += count(text, f"{name} violation count")
    return total


def worst_slacks(report):
    """Worst setup and hold slack in ns, the least of every printed value."""
    setup = [number(text, "setup slack") for text in
             matches(r"^worst slack max (\S+)\s*$", report, "worst setup slack")]
    hold = [number(text, "hold slack") for text in
            matches(r"^worst slack min (\S+)\s*$", report, "worst hold slack")]
    return min(setup), min(hold)


def total_power_uw(report):
    """Total power in uW from the last column group of report_power."""
    row = matches(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", report, "total power row")[-1]
    return number(row[3], "total power") * 1e6


def cell_usage(log):
    """Cells other than fill and taps, sequential cells, and design area."""
    def cell_count(kind):
        return count(matches(rf"^\s*{kind}\s+(\S+)\s+\S+\s*$", log, f"{kind.lower()} count")[-1],
                     f"{kind.lower()} count")

    cells = cell_count("Total") - cell_count("Fill cell") - cell_count("Tap cell")
    area = number(matches(r"^Design area (\S+) um\^2", log, "design area")[-1], "design area")
    return {"cells": cells, "flip_flops": cell_count("Sequential cell"), "area_um2": area}


# ---------------------------------------------------------------- runs

def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def run(command, log, env=None):
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                    env=env, cwd=log.parent)
    except FileNotFoundError:
        raise FlowError(f"{command[0]} is not installed") from None
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed with status {result.returncode}, see {log}")
    return read(log)


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={THREADS}", "all", "drc"]
    run(command, work / "flow.log")


def run_openroad(script, liberty, results, log):
    env = dict(os.environ,
               STA_LIBERTY=str(liberty),
               STA_ODB=str(results / "6_final.odb"),
               STA_SDC=str(SDC),
               STA_SPEF=str(results / "6_final.spef"))
    text = run(["openroad", "-no_init", "-threads", str(THREADS), "-exit", str(script)], log, env)
    errors = [line for line in text.splitlines() if line.startswith(("[ERROR", "Error"))]
    if errors:
        raise FlowError(f"{log.name}: {errors[0]}")
    return text


def figures(work):
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    liberty_dir = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
        "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"

    route_log = read(logs / "5_2_route.log")
    values = {"violations": route_violations(route_log) + antenna_violations(route_log)
              + layout_violations(read(reports / "6_drc_count.rpt"))
              + finish_violations(read(reports / "6_finish.rpt"))}

    # one corner a session, so no generated clock mixes two corners' latencies
    for corner in ("slow", "fast"):
        report = run_openroad(STA, liberty_dir / LIBERTY[corner], results,
                              work / f"sta_{corner}.log")
        setup, hold = worst_slacks(report)
        values[f"setup_slack_{corner}_ns"] = setup
        values[f"hold_slack_{corner}_ns"] = hold

    power = run_openroad(POWER, liberty_dir / LIBERTY["typical"], results, work / "power.log")
    values["logic_power_uw"] = total_power_uw(power)
    values.update(cell_usage(read(logs / "6_report.log")))
    return values


def main():
    base = os.environ.get("SIGNOFF_DIR")
    work = (pathlib.Path(base) / "flow") if base else ROOT / "build" / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    began = time.monotonic()
    try:
        run_flow(work)
        values = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"flow: {time.monotonic() - began:.0f} s in {work}", file=sys.stderr)

    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
