#!/usr/bin/env python3
# =============================================================================
# convert_set.py  --  calibrated conversions, one ngspice run each
# =============================================================================
"""Command bench: a named set of conversions at the corner.

The set is the argument. convert holds the specification's points (40, 250
and 480 fF) and the review's cases (208.6 and 258.5 fF, and 46.45 coarse
units, where trial 32 saturates the residue amplifier). boundary straddles
the coarse boundary from 31 to 32 units of the slow corner, with the span
of the corner's first calibration pairs loaded into the sequencer. Each conversion
runs benches/convert_one.sp as its own ngspice process, all of a set at once
unless CONVERT_WORKERS sets fewer, and the codes of 0 and 500 fF calibrate
the others.
"""

import math
import os
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import convert_figures
import convert_run
import pair_bench

# label: sensor in fF, or a SPICE expression in farads (the deck's cu_cell is
# the corner's coarse unit)
SETS = {
    "convert": {"0": 0, "40": 40, "208": 208.6, "250": 250, "258": 258.5,
                "recover": "46.45*cu_cell", "480": 480, "500": 500},
    "boundary": {"0": 0, "393_2": 393.2, "396_2": 396.2, "397_3": 397.3, "398_0": 398.0,
                 "399_1": 399.1, "402_1": 402.1, "500": 500},
}

# The slow corner's boundary from 31 to 32 coarse units lies at 397.65 fF with
# the extracted amplifier (codes 4156 and 4167 at 397.3 and 398.4 fF, with
# 188 and 5182 at 0 and 500 fF). The six values sit 0.35, 1.45 and 4.45 fF to
# each side, so they still straddle it if the reset step moves it by 1 fF, and
# the outer pair reaches a third of a unit into each coarse code.

# Sets whose conversions load the span that the first calibration pairs of
# the corner measure, as a chip's calibration would store it. A run without
# noise resolves every pair to exactly 128 codes, so the span is read from
# the held TOP levels.
CALIBRATED = {"convert": False, "boundary": True}

# conversion that gives conversion_us and power_mw
TIMED = {"convert": "250", "boundary": None}

# conversions whose worst calibrated error is error_max_ff
WORST_OF = {"convert": ("40", "250", "480"),
            "boundary": ("393_2", "396_2", "397_3", "398_0", "399_1", "402_1")}

# equal draws agree to well under 1 uV; one device of another draw moves it by mV
OFFSET_AGREEMENT_UV = 5.0



# ---------------------------------------------------------------- conversions

def convert(folder, label, sensor, options=(), span=None):
    header = [f".include {os.environ['SIGNOFF_HEADER']}", *options]
    run_folder = convert_run.prepare(pathlib.Path(folder) / f"sensor_{label}", header,
                                     [os.environ["SIGNOFF_NETLIST"]], sensor, span=span)
    return convert_run.simulate(run_folder)


def calibrate(folder):
    """SPAN in eighths of a code, rounded as the sequencer rounds it, from the
    transistor span of the first calibration pairs."""
    pairs = pair_bench.transistor_figures(pair_bench.transistor_run(folder))
    span = pairs["transistor_span_codes"]
    return math.floor(8 * span + 0.5), span


def workers(count):
    """All conversions at once, or CONVERT_WORKERS of them to share a machine."""
    text = os.environ.get("CONVERT_WORKERS", "")
    if not text:
        return count
    if not text.isdigit() or int(text) < 1:
        raise convert_run.ConversionError(f"CONVERT_WORKERS must be a whole number of 1 or more: {text}")
    return min(count, int(text))


def run(folder, sensors, options=(), span=None):
    with ThreadPoolExecutor(workers(len(sensors))) as pool:
        runs = pool.map(lambda label: convert(folder, label, sensors[label], options, span), sensors)
        return dict(zip(sensors, runs))


# ---------------------------------------------------------------- figures

def check_draws(results):
    """The calibration holds only when every process simulated the same circuit,
    which the op-amp offset held at the end of reset shows."""
    offsets = {label: figures["offset_uv"] for label, figures in results.items()}
    spread = max(offsets.values()) - min(offsets.values())
    if spread > OFFSET_AGREEMENT_UV:
        listing = ", ".join(f"{label}: {value:.3f} uV" for label, value in offsets.items())
        raise convert_figures.BenchLogError(
            f"the conversions saw different circuits or mismatch draws ({listing})")
    return spread


def figures(results, timed=None, worst_of=None):
    table = {label: {field: entry[field] for field in convert_figures.FIELDS}
             for label, entry in results.items()}
    calibrated = convert_figures.calibrate(convert_figures.converters(table))
    if worst_of is not None:
        missing = [label for label in worst_of if f"error_{label}_ff" not in calibrated]
        if missing:
            raise convert_figures.BenchLogError(f"no conversion of {', '.join(missing)} fF")
        calibrated["error_max_ff"] = max(calibrated[f"error_{label}_ff"] for label in worst_of)
    calibrated["offset_spread_uv"] = check_draws(results)
    calibrated["offset_uv"] = results["0"]["offset_uv"]
    if timed is not None:
        if timed not in results:
            raise convert_figures.BenchLogError(f"the timed conversion {timed} is missing")
        for name in convert_run.TIMING:
            if name not in results[timed]:
                raise convert_figures.BenchLogError(f"conversion {timed} printed no {name}")
            calibrated[name] = results[timed][name]
    return calibrated


# ---------------------------------------------------------------- bench

def bench(program, sensors, timed=None, options=(), worst_of=None, calibrated=False):
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"{program}: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        loaded = {}
        span = None
        if calibrated:
            span, loaded["pair_span_codes"] = calibrate(folder)
            loaded["loaded_span_eighths"] = span
        values = {**figures(run(folder, sensors, options, span), timed, worst_of), **loaded}
    except (convert_run.ConversionError, convert_figures.BenchLogError, pair_bench.PairError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    if len(argv) != 2 or argv[1] not in SETS:
        print(f"convert_set: name one set of {', '.join(SETS)}", file=sys.stderr)
        return 1
    name = argv[1]
    return bench("convert_set", SETS[name], TIMED[name], [convert_run.TOLERANCE], WORST_OF[name],
                 CALIBRATED[name])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
