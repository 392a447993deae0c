#!/usr/bin/env python3
# =============================================================================
# pair_bench.py  --  calibration pairs on transistors against the model
# =============================================================================
"""Command bench: the first three calibration pairs after reset, on the
transistors and on the model of the same corner.

The pair deck runs one converter with its calibration at reset at the
tolerance of the converter benches, and the block runs of the corner give
the model's parameters beside it. Each pair's span is read from the held TOP
levels, because a run without noise resolves F2 - F1 to a whole code.
"""

import math
import os
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import convert_run
import model_bench
import model_parameters

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "calibration_pairs.sp"
BANK = ROOT / "build" / "sim" / "arccap_bank1_calibrating.vvp"

SENSOR_FF = 0.0
UNITS = model_bench.UNITS
FINE_START = 128
FINE_MAX = 255
HALVES = (1, 2)
LEVELS = ("top_held", "vref_held", "top_end", "vref_end")

# each half ends within a code of the comparator's threshold
CODE_AGREEMENT = 2.0

# two block runs at a time beside the pair deck hold the bench to three cores
BLOCK_WORKERS = 2

LINE = re.compile(r"^pair(\d+)_(\w+) = (.*)$")


class PairError(Exception):
    pass


# ---------------------------------------------------------------- log reading

def read_pairs(text):
    """Codes and levels of each pair that the deck printed, in pair order."""
    fields = [f"f{half}" for half in HALVES] + [f"{level}{half}" for level in LEVELS for half in HALVES]
    pairs = [{} for _ in UNITS]
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        index, name, value_text = int(match[1]), match[2], match[3].strip()
        if index >= len(UNITS) or name not in fields:
            raise PairError(f"unexpected line: {line.strip()}")
        try:
            value = float(value_text)
        except ValueError:
            raise PairError(f"pair {index} printed {name} as '{value_text}'")
        if not math.isfinite(value):
            raise PairError(f"pair {index} printed {name} as {value_text}")
        if name in pairs[index]:
            raise PairError(f"pair {index} printed {name} twice")
        pairs[index][name] = value
    for index, pair in enumerate(pairs):
        missing = [name for name in fields if name not in pair]
        if missing:
            raise PairError(f"pair {index} printed no {', '.join(missing)}")
        for half in HALVES:
            code = pair[f"f{half}"]
            if code != int(code) or not 0 <= code <= FINE_MAX:
                raise PairError(f"pair {index} resolved F{half} to {code}, not a fine code")
    return pairs


# ---------------------------------------------------------------- pair spans

def pair_span(unit, pair):
    """Codes that one unit moves F by, from the held levels, and from the codes.

    The step per code is the chord of the pair's two searches, both taken
    from F = 128. A falling unit is counted as F1 - F2, as the sequencer
    counts it.
    """
    first, second = int(pair["f1"]), int(pair["f2"])
    if first in (0, FINE_MAX) or second in (0, FINE_MAX):
        raise PairError(f"the {unit} pair clipped (F1 {first}, F2 {second})")
    codes = model_bench.difference(unit, first, second)
    if codes <= 0:
        raise PairError(f"the {unit} unit moved F the wrong way (F1 {first}, F2 {second})")

    held = [pair[f"top_held{half}"] - pair[f"vref_held{half}"] for half in HALVES]
    end = [pair[f"top_end{half}"] - pair[f"vref_end{half}"] for half in HALVES]
    step = ((end[1] - held[1]) - (end[0] - held[0])) / (second - first)
    if step == 0.0:
        raise PairError(f"TOP did not move over the {unit} pair's searches")
    span = (held[0] - held[1]) / step
    if unit != "calup":
        span = -span
    if abs(span - codes) > CODE_AGREEMENT:
        raise PairError(f"the {unit} pair's held levels give {span:.4g} codes against "
                        f"{codes} from F1 and F2")
    return span, codes, step


def transistor_figures(text):
    """Each pair's codes and span, the sequencer's code span and the mean span."""
    figures = {}
    spans, differences = [], []
    for unit, pair in zip(UNITS, read_pairs(text)):
        span, codes, step = pair_span(unit, pair)
        figures[f"{unit}_f1"] = int(pair["f1"])
        figures[f"{unit}_f2"] = int(pair["f2"])
        figures[f"{unit}_step_mv"] = abs(step) * 1e3
        figures[f"{unit}_span_codes"] = span
        spans.append(span)
        differences.append(codes)
    figures["code_span_codes"] = sum(differences) / len(differences)
    figures["transistor_span_codes"] = sum(spans) / len(spans)
    return figures


# ---------------------------------------------------------------- model

def model_spans(parameters):
    """Fine codes per unit that the model gives each calibration unit at 0 fF,
    and their mean with equal weights."""
    try:
        steps = {"calup": parameters["calup_charge_fc"], "caldn": -parameters["caldn_charge_fc"],
                 "b0": -parameters["b0_charge_fc"]}
        feedback = parameters["c2_empty_ff"]
        full_scale = sum(parameters[f"f{bit}_step_v"] for bit in range(8))
    except KeyError as error:
        raise PairError(f"no parameter {error.args[0]}")
    if feedback <= 0.0 or full_scale <= 0.0:
        raise PairError("C2 and the fine full scale must be positive")
    spans = {}
    for unit in UNITS:
        if steps[unit] <= 0.0:
            raise PairError(f"the model's {unit} unit moves SENSE the wrong way")
        spans[unit] = (steps[unit] / feedback) / (full_scale / FINE_MAX)
    return spans, sum(spans.values()) / len(spans)


# ---------------------------------------------------------------- runs

def transistor_run(folder):
    header = [f".include {os.environ['SIGNOFF_HEADER']}", convert_run.TOLERANCE]
    run_folder = convert_run.prepare(pathlib.Path(folder) / "pairs", header,
                                     [os.environ["SIGNOFF_NETLIST"]], SENSOR_FF, image=BANK)
    return convert_run.run_deck(run_folder, DECK)


def model_run(folder):
    blocks = pathlib.Path(folder) / "blocks"
    blocks.mkdir(parents=True, exist_ok=True)
    return model_parameters.collect(blocks)


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"pair_bench: {error.args[0]} is not set", file=sys.stderr)
        return 1
    model_parameters.WORKERS = BLOCK_WORKERS
    try:
        with ThreadPoolExecutor(2) as pool:
            transistors = pool.submit(transistor_run, folder)
            model = pool.submit(model_run, folder)
            figures = transistor_figures(transistors.result())
            unit_spans, model_span = model_spans(model.result())
    except (convert_run.ConversionError, model_parameters.ParameterError, PairError) as error:
        print(f"pair_bench: {error}", file=sys.stderr)
        return 1
    figures.update({f"model_{unit}_span_codes": span for unit, span in unit_spans.items()})
    figures["model_span_codes"] = model_span
    figures["span_gap_codes"] = abs(figures["transistor_span_codes"] - model_span)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
