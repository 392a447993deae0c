#!/usr/bin/env python3
# =============================================================================
# convert_figures.py  --  two-point calibration of converter codes
# =============================================================================
"""Two-point calibration of a set of conversions.

Each conversion has a label and its sensor_ff, code, over and done. The
labels 0 and 500 are the calibration points, and every other label gets
error_LABEL_ff, the magnitude of its calibrated error in fF.
"""

import numpy as np

CODE_MAX = 8191
FIELDS = ("sensor_ff", "code", "over", "done")


class BenchLogError(Exception):
    pass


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
