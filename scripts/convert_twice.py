#!/usr/bin/env python3
# =============================================================================
# convert_twice.py  --  second of two conversions against a single one
# =============================================================================
"""Command bench: two conversions in a row with START held, against one.

benches/convert_twice.sp converts the sensor twice with START held, so the
second conversion follows a reset of 2 us. benches/convert_one.sp converts
it once after the 3.5 us power-up reset, as its own process on the same
netlist and seed, so both runs hold the same mismatch draw. distance_codes
is the second code's distance from the single code.

500 fF is the largest excitation charge, which the plates return during the
short reset (SENSE moves 173 mV then at slow, against 81 mV at 250 fF). At
slow it also lies next to the coarse boundary at 39 units, so the first
conversion leaves RES 169 mV below VREF, against the 212 mV that the
residue can reach.
"""

import os
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import convert_figures
import convert_run
import convert_set

SENSOR_FF = 500


# ---------------------------------------------------------------- runs

def runs(folder, sensor, options):
    header = [f".include {os.environ['SIGNOFF_HEADER']}", *options]
    cells = [os.environ["SIGNOFF_NETLIST"]]
    single = convert_run.prepare(pathlib.Path(folder) / "single", header, cells, sensor)
    twice = convert_run.prepare(pathlib.Path(folder) / "twice", header, cells, sensor)
    with ThreadPoolExecutor(2) as pool:
        single_run = pool.submit(convert_run.simulate, single)
        twice_run = pool.submit(convert_run.simulate_twice, twice)
        return single_run.result(), twice_run.result()


# ---------------------------------------------------------------- figures

def figures(single, twice):
    first, second = twice["first"], twice["second"]
    convert_set.check_draws({"single": single, "first": first})
    for name, entry in (("single", single), ("first", first), ("second", second)):
        if entry["over"]:
            raise convert_figures.BenchLogError(f"the {name} conversion raised OVER")
    return {
        "distance_codes": abs(second["code"] - single["code"]),
        "first_distance_codes": abs(first["code"] - single["code"]),
        "single_code": single["code"],
        "second_code": second["code"],
        "offset_shift_uv": second["offset_uv"] - first["offset_uv"],
        "reset_drift_uv": twice["reset_drift_uv"],
        "residue_mv": twice["residue_mv"],
    }


def main(argv):
    if len(argv) != 1:
        print("convert_twice: takes no arguments", file=sys.stderr)
        return 1
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"convert_twice: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        values = figures(*runs(folder, SENSOR_FF, [convert_run.TOLERANCE]))
    except (convert_run.ConversionError, convert_figures.BenchLogError) as error:
        print(f"convert_twice: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
