#!/usr/bin/env python3
# =============================================================================
# model_agree.py  --  model against transistors at 250 fF
# =============================================================================
"""Command bench: the same corner on the transistors and on the model.

The transistor converter (extracted residue amplifier) converts 0, 250 and
500 fF at the tolerance of the converter benches. The block runs of this
corner give the model its parameters, and the model converts the same three
values with its noise off, because transistor transients carry no noise.
The transistor benches skip the fine-gain calibration and keep SPAN at
128.0, so the model here is built without it too. Each side is calibrated on
its own 0 and 500 fF codes, and gap_250_ff is the size of the difference of
the two readings.
"""

import os
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import convert_figures
import convert_run
import convert_set
import model_bench
import model_figures
import model_parameters

SENSORS_FF = (0.0, 250.0, 500.0)
UNCALIBRATED_SPAN = 1024


def reading_250(codes):
    """Calibrated reading of 250 fF from the codes of 0, 250 and 500 fF."""
    low, middle, high = (codes[sensor] for sensor in SENSORS_FF)
    if high <= low:
        raise model_figures.FigureError(f"the code does not rise from 0 to 500 fF ({low} to {high})")
    return 500.0 * (middle - low) / (high - low)


def check_uncalibrated(text):
    """Refuse a model run that calibrated, since the transistor benches do not."""
    pairs, span, _ = model_bench.read_calibration(text)
    if pairs or span != UNCALIBRATED_SPAN:
        raise model_bench.ModelError(f"the model ran {len(pairs)} calibration pairs and ended at SPAN {span}, "
                                     f"where the transistor benches keep {UNCALIBRATED_SPAN}")


def transistor_codes(folder):
    with ThreadPoolExecutor(len(SENSORS_FF)) as pool:
        runs = list(pool.map(lambda sensor: convert_set.convert(folder, f"{sensor:g}", sensor,
                                                                 [convert_run.TOLERANCE]),
                             SENSORS_FF))
    for sensor, figures in zip(SENSORS_FF, runs):
        if figures["over"]:
            raise model_figures.FigureError(f"the transistor conversion of {sensor} fF raised OVER")
    return {sensor: figures["code"] for sensor, figures in zip(SENSORS_FF, runs)}


def model_codes(folder):
    folder = pathlib.Path(folder)
    blocks = folder / "blocks"
    blocks.mkdir(parents=True, exist_ok=True)
    model_parameters.collect(blocks)
    image = model_bench.compile_model(blocks, calibrate=False)
    listing = model_bench.write_sensors(blocks / "agree.sensors", SENSORS_FF)
    codes = model_bench.convert(image, blocks / "model.parameters", listing,
                                blocks / "agree.codes", False, model_bench.seed())
    check_uncalibrated(model_bench.run_log(codes))
    sensor, code, over = model_figures.read_codes(codes)
    if over.any():
        raise model_figures.FigureError("a model conversion of 0, 250 or 500 fF raised OVER")
    return dict(zip(SENSORS_FF, code))


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"model_agree: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        with ThreadPoolExecutor(2) as pool:
            transistors = pool.submit(transistor_codes, folder)
            model = pool.submit(model_codes, folder)
            transistor_reading = reading_250(transistors.result())
            model_reading = reading_250(model.result())
    except (convert_run.ConversionError, convert_figures.BenchLogError, model_bench.ModelError,
            model_figures.FigureError, model_parameters.ParameterError) as error:
        print(f"model_agree: {error}", file=sys.stderr)
        return 1
    print(f"transistor_250_ff = {transistor_reading:.6g}")
    print(f"model_250_ff = {model_reading:.6g}")
    print(f"model_minus_transistor_250_ff = {model_reading - transistor_reading:.6g}")
    print(f"gap_250_ff = {abs(model_reading - transistor_reading):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
