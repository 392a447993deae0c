#!/usr/bin/env python3
# =============================================================================
# convert_mismatch.py  --  calibrated errors of one converter under mismatch
# =============================================================================
"""Command bench: one mismatch draw, a set of conversions, one calibration.

The sensor values in fF are the arguments (0 40 250 480 500 by default), and
must hold 0 and 500, the calibration points.

Every conversion runs as its own ngspice process on the same netlist and
seed, so each process gets the same mismatch draw whatever its sensor value.
The op-amp offset held on SENSE at the end of reset is printed by each
process; the bench fails when the processes disagree, because then the draws
differ and the calibration would mix converters.
"""

import os
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import convert_figures
import convert_run

SENSORS_FF = (0, 40, 250, 480, 500)
# equal draws agree to well under 1 uV; one device of another draw moves it by mV
OFFSET_AGREEMENT_UV = 5.0


def check_draws(results):
    offsets = {label: figures["offset_uv"] for label, figures in results.items()}
    spread = max(offsets.values()) - min(offsets.values())
    if spread > OFFSET_AGREEMENT_UV:
        listing = ", ".join(f"{label} fF: {value:.3f} uV" for label, value in offsets.items())
        raise convert_figures.BenchLogError(
            f"the conversions saw different mismatch draws ({listing})")
    return spread


def figures(results):
    spread = check_draws(results)
    low = min(results)
    table = {str(label): {field: results[label][field] for field in convert_figures.FIELDS}
             for label in results}
    calibrated = convert_figures.calibrate(convert_figures.converters(table))
    calibrated["offset_uv"] = results[low]["offset_uv"]
    calibrated["offset_spread_uv"] = spread
    return calibrated


def convert(folder, sensor_ff):
    header = [f".include {os.environ['SIGNOFF_HEADER']}"]
    run_folder = convert_run.prepare(folder / f"sensor_{sensor_ff}", header,
                                     [os.environ["SIGNOFF_NETLIST"]], sensor_ff)
    return convert_run.simulate(run_folder)


def main(argv):
    try:
        sensors = [int(text) for text in argv[1:]] or list(SENSORS_FF)
    except ValueError:
        print(f"convert_mismatch: sensor values are whole fF: {argv[1:]}", file=sys.stderr)
        return 1
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"convert_mismatch: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        with ThreadPoolExecutor(len(sensors)) as pool:
            runs = pool.map(lambda sensor: convert(folder, sensor), sensors)
            results = dict(zip(sensors, runs))
        calibrated = figures(results)
    except (convert_run.ConversionError, convert_figures.BenchLogError) as error:
        print(f"convert_mismatch: {error}", file=sys.stderr)
        return 1
    for name, value in calibrated.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
