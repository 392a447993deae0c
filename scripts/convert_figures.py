#!/usr/bin/env python3
# =============================================================================
# convert_figures.py  --  calibrated errors from a converter bench log
# =============================================================================
"""Two-point calibration of the converter bench's codes.

The bench prints, for each converter of the run, ``converter_LABEL_sensor_ff``,
``converter_LABEL_code``, ``converter_LABEL_over`` and ``converter_LABEL_done``.
The converters labelled 0 and 500 are the calibration points; every other
label gets ``error_LABEL_ff``, the magnitude of its calibrated error in fF.
"""

import os
import re
import sys

import numpy as np

CODE_MAX = 8191
LINE = re.compile(r"^\s*converter_([A-Za-z0-9]+)_(sensor_ff|code|over|done)\s*=\s*(\S*)\s*$")
FIELDS = ("sensor_ff", "code", "over", "done")


class BenchLogError(Exception):
    pass


def read_figures(text):
    table = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        label, field, value = match.groups()
        try:
            table.setdefault(label, {})[field] = float(value)
        except ValueError:
            raise BenchLogError(f"unparsed value in line: {line.strip()}")
    return table


def converters(table):
    for label, entry in table.items():
        missing = [field for field in FIELDS if field not in entry]
        if missing:
            raise BenchLogError(f"converter {label} lacks {', '.join(missing)}")
        if entry["done"] != 1:
            raise BenchLogError(f"converter {label} never raised DONE")
        code = entry["code"]
        if code != int(code) or not 0 <= code <= CODE_MAX:
            raise BenchLogError(f"converter {label} has no 13-bit code: {code}")
    return table


def calibrate(table):
    for label in ("0", "500"):
        if label not in table:
            raise BenchLogError(f"calibration point {label} fF is missing")
    low, high = table["0"], table["500"]
    span = high["sensor_ff"] - low["sensor_ff"]
    gain = (high["code"] - low["code"]) / span
    if not np.isfinite(gain) or gain <= 0:
        raise BenchLogError(f"calibration gain is not positive: {gain}")

    results = {"gain_codes_per_ff": gain, "offset_codes": low["code"]}
    errors = {}
    for label, entry in table.items():
        if label in ("0", "500"):
            continue
        reading = low["sensor_ff"] + (entry["code"] - low["code"]) / gain
        errors[label] = reading - entry["sensor_ff"]
        results[f"error_{label}_ff"] = abs(errors[label])
        results[f"signed_{label}_ff"] = errors[label]
    if errors:
        worst = max(errors, key=lambda label: abs(errors[label]))
        results["error_max_ff"] = abs(errors[worst])
    results["headroom_ff"] = min(low["code"], CODE_MAX - high["code"]) / gain
    results["over_count"] = sum(int(entry["over"]) for entry in table.values())
    return results


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as handle:
            text = handle.read()
        results = calibrate(converters(read_figures(text)))
    except (OSError, BenchLogError) as error:
        print(f"convert_figures: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
