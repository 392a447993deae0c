#!/usr/bin/env python3
# =============================================================================
# model_bench.py  --  model ramp from this corner's block runs
# =============================================================================
"""Command bench: block runs at this corner and sample, then the model.

The block runs write model.parameters in the run folder. The model then
converts 16 times each at 0 and 500 fF for the two-point calibration and a
ramp of 2001 points over 0 to 500 fF, once with its noise on and once with
it off. INL is read with the noise off and ENOB with it on.
"""

import os
import pathlib
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import model_figures
import model_parameters

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "arccap_sequencer.sv",
           ROOT / "model" / "arccap_model.sv",
           ROOT / "benches" / "model_ramp.sv"]

CALIBRATION_REPEATS = 16
RAMP_POINTS = 2001
RAMP_STEP_FF = 0.25


class ModelError(Exception):
    pass


# ---------------------------------------------------------------- model runs

def compile_model(folder):
    image = pathlib.Path(folder) / "model_ramp.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", "model_ramp", "-o", str(image),
                             *map(str, SOURCES)], capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def calibration_set():
    return [model_figures.LOW_FF] * CALIBRATION_REPEATS + [model_figures.HIGH_FF] * CALIBRATION_REPEATS


def ramp():
    return [round(index * RAMP_STEP_FF, 6) for index in range(RAMP_POINTS)]


def write_sensors(path, values):
    path = pathlib.Path(path)
    path.write_text("# sensor_ff\n" + "".join(f"{value:.6f}\n" for value in values))
    return path


def convert(image, parameters_path, sensors_path, codes_path, noise, seed):
    """Run the model over a sensor list and return the codes file."""
    count = sum(1 for line in pathlib.Path(sensors_path).read_text().splitlines()
                if line.strip() and not line.startswith("#"))
    result = subprocess.run(["vvp", "-n", str(image), f"+parameters={parameters_path}",
                             f"+sensors={sensors_path}", f"+codes={codes_path}",
                             f"+noise={int(noise)}", f"+seed={seed}"],
                            capture_output=True, text=True)
    log = pathlib.Path(codes_path).with_suffix(".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelError(f"the model run failed; see {log}")
    if f"model_ramp_conversions = {count}" not in result.stdout:
        raise ModelError(f"the model did not convert all {count} sensor values; see {log}")
    return pathlib.Path(codes_path)


def seed():
    """The sample's seed, or 1 at a corner run without mismatch."""
    text = os.environ.get("SIGNOFF_SEED", "").strip() or "1"
    try:
        return int(text)
    except ValueError:
        raise ModelError(f"SIGNOFF_SEED is not a whole number: {text}")


# ---------------------------------------------------------------- figures

def ramp_figures(folder, parameters):
    folder = pathlib.Path(folder)
    image = compile_model(folder)
    sensors = write_sensors(folder / "ramp.sensors", calibration_set() + ramp())
    parameters_path = folder / "model.parameters"
    draw = seed()
    with ThreadPoolExecutor(2) as pool:
        noisy = pool.submit(convert, image, parameters_path, sensors,
                            folder / "ramp_noise.codes", True, draw)
        quiet = pool.submit(convert, image, parameters_path, sensors,
                            folder / "ramp_quiet.codes", False, draw)
        noisy_figures = model_figures.ramp_figures(noisy.result(), 2 * CALIBRATION_REPEATS)
        quiet_figures = model_figures.ramp_figures(quiet.result(), 2 * CALIBRATION_REPEATS)
    return {
        "inl_ff": quiet_figures["inl_ff"],
        "enob_bits": noisy_figures["enob_bits"],
        "enob_noise_off_bits": quiet_figures["enob_bits"],
        "inl_noise_on_ff": noisy_figures["inl_ff"],
        "ramp_points": quiet_figures["points"],
        "over_count": quiet_figures["over_count"] + noisy_figures["over_count"],
        "span_codes_per_cu": model_figures.span_codes_per_cu(parameters),
        "noise_ff_rms": parameters["noise_ff_rms"],
    }


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"model_bench: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        parameters = model_parameters.collect(folder)
        figures = ramp_figures(folder, parameters)
    except (model_parameters.ParameterError, model_figures.FigureError, ModelError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
