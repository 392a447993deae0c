#!/usr/bin/env python3
# =============================================================================
# model_bench.py  --  model ramp from this corner's block runs
# =============================================================================
"""Command bench: block runs at this corner and sample, then the model.

The block runs write model.parameters in the run folder. The model then
measures its fine span after reset, converts 16 times each at 0 and 500 fF
for the two-point calibration and a ramp of 2001 points over 0 to 500 fF,
once with its noise on and once with it off. INL is read with the noise off
and ENOB with it on. Both runs calibrate with the noise on, from the same
draws, because the chip always does; a third, short run calibrates without
noise for comparison.
"""

import math
import os
import pathlib
import re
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
PAIRS = 64
UNITS = ("calup", "caldn", "b0")
SPAN_EIGHTHS = 8
DESIGN_SPAN = 128.0


class ModelError(Exception):
    pass


# ---------------------------------------------------------------- model runs

def compile_model(folder, calibrate=True):
    """The ramp bench, with the fine-gain calibration after reset or without it."""
    name = "model_ramp.vvp" if calibrate else "model_ramp_uncalibrated.vvp"
    image = pathlib.Path(folder) / name
    result = subprocess.run(["iverilog", "-g2012", "-s", "model_ramp",
                             f"-Pmodel_ramp.CALIBRATE_AT_RESET={int(calibrate)}", "-o", str(image),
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


def convert(image, parameters_path, sensors_path, codes_path, noise, seed, calibration_noise=False):
    """Run the model over a sensor list and return the codes file; its log lies beside it."""
    count = sum(1 for line in pathlib.Path(sensors_path).read_text().splitlines()
                if line.strip() and not line.startswith("#"))
    result = subprocess.run(["vvp", "-n", str(image), f"+parameters={parameters_path}",
                             f"+sensors={sensors_path}", f"+codes={codes_path}",
                             f"+noise={int(noise)}", f"+calibration_noise={int(calibration_noise)}",
                             f"+seed={seed}"],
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


# ---------------------------------------------------------------- calibration

def read_calibration(text):
    """Pairs as (unit, F1, F2), SPAN and the rejection flag that a ramp run printed."""
    pairs = []
    for line in text.splitlines():
        if not line.startswith("model_ramp_pair ="):
            continue
        match = re.fullmatch(r"model_ramp_pair = (\w+) (\d+) (\d+)", line.strip())
        if not match or match.group(1) not in UNITS:
            raise ModelError(f"unparsed calibration pair: {line}")
        first, second = int(match.group(2)), int(match.group(3))
        if not (0 <= first <= 255 and 0 <= second <= 255):
            raise ModelError(f"fine code out of range in {line}")
        pairs.append((match.group(1), first, second))
    values = {}
    for name in ("span", "calibration_error"):
        found = re.findall(rf"^model_ramp_{name} = (\S*)$", text, flags=re.MULTILINE)
        if len(found) != 1 or not re.fullmatch(r"\d+", found[0]):
            raise ModelError(f"expected one model_ramp_{name} count, found {found}")
        values[name] = int(found[0])
    return pairs, values["span"], values["calibration_error"]


def difference(unit, first, second):
    """Codes that one unit moves F by: F2 - F1 for CALUP, F1 - F2 for a falling unit."""
    return second - first if unit == "calup" else first - second


def measured_span(text):
    """S in codes per unit from SPAN, checked against the pairs that gave it."""
    pairs, span, rejected = read_calibration(text)
    if len(pairs) != PAIRS:
        raise ModelError(f"the calibration ran {len(pairs)} pairs, not {PAIRS}")
    order = [unit for unit, _, _ in pairs]
    if order != [UNITS[index % len(UNITS)] for index in range(PAIRS)]:
        raise ModelError(f"the pairs did not step {', '.join(UNITS)} in turn")
    if rejected:
        raise ModelError(f"the calibration was rejected, pairs {pairs}")
    total = sum(difference(*pair) for pair in pairs)
    if span != (total + SPAN_EIGHTHS // 2) // SPAN_EIGHTHS:
        raise ModelError(f"SPAN {span} is not the rounded sum {total} / {SPAN_EIGHTHS} "
                         f"of the pair differences")
    return span / SPAN_EIGHTHS


def span_error(span_codes_per_cu, measured):
    """Fine span after calibration, codes per coarse unit, and its distance from 128."""
    if measured <= 0.0:
        raise ModelError(f"measured span {measured} is not positive")
    calibrated = span_codes_per_cu * DESIGN_SPAN / measured
    return calibrated, abs(calibrated - DESIGN_SPAN)


def unit_span_error(parameters):
    """Calibrated span less 128 that the three units alone leave, with no noise
    and no quantisation: the pairs weight them 22, 21 and 21 against the mean
    thermometer unit."""
    try:
        unit = abs(sum(parameters[f"t{j}_charge_fc"] for j in range(7))) / 56.0
        steps = {"calup": parameters["calup_charge_fc"], "caldn": -parameters["caldn_charge_fc"],
                 "b0": -parameters["b0_charge_fc"]}
    except KeyError as error:
        raise ModelError(f"no parameter {error.args[0]}")
    weights = {name: sum(1 for index in range(PAIRS) if UNITS[index % len(UNITS)] == name)
               for name in UNITS}
    weighted = sum(weights[name] * steps[name] for name in UNITS) / PAIRS
    if unit <= 0.0 or weighted <= 0.0:
        raise ModelError("the coarse and calibration units must move SENSE the designed way")
    return DESIGN_SPAN * unit / weighted - DESIGN_SPAN


def pair_spread(text):
    """rms spread of F1 and of the pair difference about the mean of each unit,
    pooled over the units, and the mean difference of each unit, in codes."""
    pairs, _, _ = read_calibration(text)
    groups = {name: [(first, difference(name, first, second))
                     for unit, first, second in pairs if unit == name] for name in UNITS}
    if any(len(group) < 2 for group in groups.values()):
        raise ModelError("fewer than two calibration pairs of a unit to spread")

    def pooled(index):
        squares = degrees = 0
        for group in groups.values():
            values = [entry[index] for entry in group]
            mean = sum(values) / len(values)
            squares += sum((value - mean) ** 2 for value in values)
            degrees += len(values) - 1
        return math.sqrt(squares / degrees)

    means = {name: sum(entry[1] for entry in group) / len(group) for name, group in groups.items()}
    return pooled(0), pooled(1), means


def run_log(codes_path):
    return pathlib.Path(codes_path).with_suffix(".log").read_text()


# ---------------------------------------------------------------- figures

def ramp_figures(folder, parameters):
    folder = pathlib.Path(folder)
    image = compile_model(folder)
    sensors = write_sensors(folder / "ramp.sensors", calibration_set() + ramp())
    alone = write_sensors(folder / "span.sensors", [0.0])
    parameters_path = folder / "model.parameters"
    draw = seed()
    with ThreadPoolExecutor(3) as pool:
        noisy = pool.submit(convert, image, parameters_path, sensors,
                            folder / "ramp_noise.codes", True, draw)
        quiet = pool.submit(convert, image, parameters_path, sensors,
                            folder / "ramp_quiet.codes", False, draw, True)
        silent = pool.submit(convert, image, parameters_path, alone,
                             folder / "span_quiet.codes", False, draw)
        noisy_figures = model_figures.ramp_figures(noisy.result(), 2 * CALIBRATION_REPEATS)
        quiet_figures = model_figures.ramp_figures(quiet.result(), 2 * CALIBRATION_REPEATS)
        silent.result()

    measured = measured_span(run_log(folder / "ramp_noise.codes"))
    if measured_span(run_log(folder / "ramp_quiet.codes")) != measured:
        raise ModelError("the runs with and without noise calibrated to different spans")
    measured_silent = measured_span(run_log(folder / "span_quiet.codes"))
    first_rms, pair_rms, unit_means = pair_spread(run_log(folder / "ramp_noise.codes"))

    uncalibrated = model_figures.span_codes_per_cu(parameters)
    calibrated, error = span_error(uncalibrated, measured)
    _, error_silent = span_error(uncalibrated, measured_silent)
    return {
        "inl_ff": quiet_figures["inl_ff"],
        "enob_bits": noisy_figures["enob_bits"],
        "enob_noise_off_bits": quiet_figures["enob_bits"],
        "inl_noise_on_ff": noisy_figures["inl_ff"],
        "ramp_points": quiet_figures["points"],
        "over_count": quiet_figures["over_count"] + noisy_figures["over_count"],
        "span_codes_per_cu": uncalibrated,
        "span_measured_codes": measured,
        "span_calibrated_codes": calibrated,
        "span_error_codes": error,
        "span_error_noise_off_codes": error_silent,
        "span_unit_error_codes": unit_span_error(parameters),
        "calibration_first_rms_codes": first_rms,
        "calibration_pair_rms_codes": pair_rms,
        **{f"calibration_{name}_codes": value for name, value in unit_means.items()},
        "noise_ff_rms": math.hypot(parameters["noise_reset_ff_rms"], parameters["noise_sample_ff_rms"]),
        "reset_step_mv": 1e3 * parameters["reset_step_v"],
        "reset_step_abs_mv": 1e3 * abs(parameters["reset_step_v"]),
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
