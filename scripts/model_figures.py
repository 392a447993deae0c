#!/usr/bin/env python3
# =============================================================================
# model_figures.py  --  INL, ENOB and fine span of model conversions
# =============================================================================

import math
import pathlib

import numpy as np

FULL_SCALE_FF = 500.0
LOW_FF = 0.0
HIGH_FF = 500.0


class FigureError(Exception):
    pass


# ---------------------------------------------------------------- codes file

def read_codes(path):
    """Sensor, code and OVER of each conversion, in the order converted."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FigureError(f"no codes file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 3:
            raise FigureError(f"{path} line {number} is not 'sensor code over': {text}")
        try:
            sensor, code, over = float(fields[0]), int(fields[1]), int(fields[2])
        except ValueError:
            raise FigureError(f"{path} line {number} is unparsed: {text}")
        if not math.isfinite(sensor) or not 0 <= code <= 8191 or over not in (0, 1):
            raise FigureError(f"{path} line {number} is out of range: {text}")
        rows.append((sensor, code, over))
    if not rows:
        raise FigureError(f"{path} holds no conversions")
    table = np.array(rows, dtype=float)
    return table[:, 0], table[:, 1], table[:, 2].astype(int)


# ---------------------------------------------------------------- calibration

def calibrate(sensor, code, calibration_sensor, calibration_code):
    """Readings in fF from a line through the mean codes at 0 and 500 fF."""
    calibration_sensor = np.asarray(calibration_sensor, dtype=float)
    calibration_code = np.asarray(calibration_code, dtype=float)
    low = calibration_code[calibration_sensor == LOW_FF]
    high = calibration_code[calibration_sensor == HIGH_FF]
    if low.size == 0 or high.size == 0:
        raise FigureError("the calibration set lacks conversions at 0 or 500 fF")
    code_low, code_high = low.mean(), high.mean()
    if code_high <= code_low:
        raise FigureError(f"the code does not rise from 0 to 500 fF ({code_low} to {code_high})")
    reading = LOW_FF + (np.asarray(code, dtype=float) - code_low) * (HIGH_FF - LOW_FF) / (code_high - code_low)
    return reading - np.asarray(sensor, dtype=float)


def inl_ff(errors):
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise FigureError("no errors to judge")
    return float(np.max(np.abs(errors)))


def enob_bits(errors):
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise FigureError("no errors to judge")
    rms = math.sqrt(float(np.mean(errors ** 2)))
    if rms == 0.0:
        raise FigureError("the calibrated ramp has no error at all, so its ENOB is undefined")
    return math.log2(FULL_SCALE_FF / (math.sqrt(12.0) * rms))


# ---------------------------------------------------------------- ramp set

def ramp_figures(path, calibration_count):
    """Split one codes file into its calibration set and ramp, and judge the ramp."""
    sensor, code, over = read_codes(path)
    if len(sensor) <= calibration_count:
        raise FigureError(f"{path} holds {len(sensor)} conversions, fewer than its calibration set")
    errors = calibrate(sensor[calibration_count:], code[calibration_count:],
                       sensor[:calibration_count], code[:calibration_count])
    return {
        "inl_ff": inl_ff(errors),
        "enob_bits": enob_bits(errors),
        "points": len(errors),
        "over_count": int(over[calibration_count:].sum()),
    }


# ---------------------------------------------------------------- fine span

def span_codes_per_cu(parameters):
    """Fine codes that one coarse unit of charge moves TOP by."""
    try:
        unit_charge = abs(sum(parameters[f"t{j}_charge_fc"] for j in range(7))) / 56.0
        feedback = parameters["c2_empty_ff"]
        full_scale = sum(parameters[f"f{k}_step_v"] for k in range(8))
    except KeyError as error:
        raise FigureError(f"no parameter {error.args[0]}")
    if feedback <= 0.0 or full_scale <= 0.0:
        raise FigureError("C2 and the fine full scale must be positive")
    return (unit_charge / feedback) / (full_scale / 255.0)
