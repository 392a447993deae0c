#!/usr/bin/env python3
# =============================================================================
# model_parameters.py  --  block runs that parameterise the converter model
# =============================================================================

import math
import os
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
OUTPUT = "model.parameters"
WORKERS = 4

# ---------------------------------------------------------------- figures of each deck

DECKS = {
    "model_arrays": (
        "vdd_v", "excite_swing_v", "excite_charge_fc",
        "t0_charge_fc", "t1_charge_fc", "t2_charge_fc", "t3_charge_fc",
        "t4_charge_fc", "t5_charge_fc", "t6_charge_fc",
        "b0_charge_fc", "b1_charge_fc", "b2_charge_fc", "half_charge_fc",
        "calup_charge_fc", "caldn_charge_fc",
        "f0_step_v", "f1_step_v", "f2_step_v", "f3_step_v",
        "f4_step_v", "f5_step_v", "f6_step_v", "f7_step_v",
    ),
    "model_amplifier": (
        "vref_v", "amp_offset_v", "c2_empty_ff", "c2_full_ff",
        "noise_reset_ff_rms", "noise_sample_ff_rms",
    ),
    "model_settling": (
        "reset_step_v", "settle_tau_ns", "slew_v_per_us", "res_low_v", "res_high_v",
        "top_offset_v",
    ),
    "model_comparator": ("comparator_offset_v",),
}

# order of the parameter file
NAMES = (
    "vdd_v", "vref_v",
    "excite_charge_fc", "excite_swing_v",
    "t0_charge_fc", "t1_charge_fc", "t2_charge_fc", "t3_charge_fc",
    "t4_charge_fc", "t5_charge_fc", "t6_charge_fc",
    "b0_charge_fc", "b1_charge_fc", "b2_charge_fc", "half_charge_fc",
    "calup_charge_fc", "caldn_charge_fc",
    "c2_empty_ff", "c2_full_ff",
    "amp_offset_v", "reset_step_v", "settle_tau_ns", "slew_v_per_us",
    "res_low_v", "res_high_v",
    "top_offset_v",
    "f0_step_v", "f1_step_v", "f2_step_v", "f3_step_v",
    "f4_step_v", "f5_step_v", "f6_step_v", "f7_step_v",
    "comparator_offset_v",
    "noise_reset_ff_rms", "noise_sample_ff_rms",
)

FIGURE = re.compile(r"^(\w+) =(.*)$")
FAILURE = re.compile(r"^\s*error\b", re.IGNORECASE)


class ParameterError(Exception):
    pass


# ---------------------------------------------------------------- log reading

def read_log(deck, text):
    """The figures that deck prints, each once, as finite floats."""
    errors = [line.strip() for line in text.splitlines() if FAILURE.match(line)]
    if errors:
        raise ParameterError(f"{deck} reported an error: {errors[0]}")
    wanted = DECKS[deck]
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.rstrip())
        if not match or match.group(1) not in wanted:
            continue
        name, text_value = match.group(1), match.group(2).strip()
        try:
            value = float(text_value)
        except ValueError:
            raise ParameterError(f"{deck} printed {name} as '{text_value}'")
        if not math.isfinite(value):
            raise ParameterError(f"{deck} printed {name} as {text_value}")
        if name in values:
            raise ParameterError(f"{deck} printed {name} twice")
        values[name] = value
    missing = [name for name in wanted if name not in values]
    if missing:
        raise ParameterError(f"{deck} printed no {', '.join(missing)}")
    return values


# ---------------------------------------------------------------- plausibility

def within(name, value, low, high):
    if not low <= value <= high:
        raise ParameterError(f"{name} = {value:.6g} lies outside {low:.6g} to {high:.6g}")


def check(values):
    """Reject figures that no working block gives, such as a lost sign or a factor of 2."""
    vdd = values["vdd_v"]
    within("vdd_v", vdd, 1.6, 2.0)
    corner_vdd = os.environ.get("SIGNOFF_VDD")
    if corner_vdd:
        within("vdd_v", vdd, float(corner_vdd) - 1e-3, float(corner_vdd) + 1e-3)
    within("vref_v", values["vref_v"], 0.85, 0.95)
    within("excite_swing_v", values["excite_swing_v"], 0.95 * vdd, 1.01 * vdd)

    # coarse charges against the OFS unit
    unit = values["excite_charge_fc"]
    within("excite_charge_fc", unit, 10.0, 30.0)
    ratios = {f"t{j}_charge_fc": -8.0 for j in range(7)}
    ratios.update(b2_charge_fc=-4.0, b1_charge_fc=-2.0, b0_charge_fc=-1.0, half_charge_fc=-0.5,
                  calup_charge_fc=1.0, caldn_charge_fc=-1.0)
    for name, ratio in ratios.items():
        low, high = sorted((0.85 * ratio, 1.15 * ratio))
        within(f"{name} / excite_charge_fc", values[name] / unit, low, high)

    # C2 is four units, the unit capacitance being the OFS charge over the EXC swing
    unit_ff = unit / values["excite_swing_v"]
    for name in ("c2_empty_ff", "c2_full_ff"):
        within(f"{name} / unit", values[name] / unit_ff, 3.6, 4.6)

    # amplifier
    within("amp_offset_v", values["amp_offset_v"], -0.05, 0.05)
    within("reset_step_v", values["reset_step_v"], -0.2, 0.2)
    within("settle_tau_ns", values["settle_tau_ns"], 20.0, 500.0)
    within("slew_v_per_us", values["slew_v_per_us"], 1.0, 200.0)
    within("res_low_v", values["res_low_v"], -0.05, 0.6)
    within("res_high_v", values["res_high_v"], vdd - 0.6, vdd + 0.05)
    within("top_offset_v", values["top_offset_v"], -0.05, 0.05)

    # fine CDAC: F[7] moves TOP by VDD/4 and every bit halves it
    for bit in range(8):
        within(f"f{bit}_step_v", values[f"f{bit}_step_v"], 1e-4, 0.3 * vdd)
    within("f7_step_v / vdd_v", values["f7_step_v"] / vdd, 0.2, 0.3)
    for bit in range(7):
        within(f"f{bit + 1}_step_v / f{bit}_step_v",
               values[f"f{bit + 1}_step_v"] / values[f"f{bit}_step_v"], 1.8, 2.2)

    within("comparator_offset_v", values["comparator_offset_v"], -0.06, 0.06)
    within("noise_reset_ff_rms", values["noise_reset_ff_rms"], 0.02, 0.5)
    within("noise_sample_ff_rms", values["noise_sample_ff_rms"], 0.002, 0.2)
    return values


# ---------------------------------------------------------------- parameter file

def render(values, corner, seed):
    width = max(len(name) for name in NAMES) + 2
    lines = [f"# written by scripts/model_parameters.py, corner {corner}, seed {seed}"]
    lines += [f"{name:<{width}}{values[name]:.7g}" for name in NAMES]
    return "\n".join(lines) + "\n"


def read_parameters(path):
    values = {}
    for line in pathlib.Path(path).read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        name, text_value = line.split()
        values[name] = float(text_value)
    return values


# ---------------------------------------------------------------- block runs

def prepare(folder, deck, header, netlist):
    run_folder = pathlib.Path(folder) / deck
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / "header.spice").write_text(f".include {header}\n")
    (run_folder / "cells.spice").write_text(f".include {netlist}\n")
    return run_folder


def simulate(run_folder, deck):
    """Run one deck; its log goes to run.log, and the CPU seconds are returned with it."""
    environment = dict(os.environ, ROOT=str(ROOT))
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    log_path = run_folder / "run.log"
    with open(log_path, "w") as log:
        try:
            process = subprocess.Popen(["ngspice", "-b", str(BENCHES / f"{deck}.sp")], cwd=run_folder,
                                       env=environment, stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            raise ParameterError(f"{deck}: ngspice could not start: {error}")
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode != 0:
        raise ParameterError(f"{deck} exited with {process.returncode}; see {log_path}")
    return log_path.read_text(), usage.ru_utime + usage.ru_stime


def collect(folder, header=None, netlist=None):
    """Run every block deck in folder, write model.parameters there and return the values."""
    folder = pathlib.Path(folder)
    try:
        header = header or os.environ["SIGNOFF_HEADER"]
        netlist = netlist or os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise ParameterError(f"{error.args[0]} is not set")
    runs = {deck: prepare(folder, deck, header, netlist) for deck in DECKS}
    with ThreadPoolExecutor(min(WORKERS, len(runs))) as pool:
        futures = {deck: pool.submit(simulate, run_folder, deck) for deck, run_folder in runs.items()}
        results = {deck: future.result() for deck, future in futures.items()}
    values = {}
    for deck, (log_text, seconds) in results.items():
        print(f"model_parameters: {deck} took {seconds:.2f} s of CPU", file=sys.stderr)
        values.update(read_log(deck, log_text))
    check(values)
    corner = os.environ.get("SIGNOFF_CORNER") or "unnamed"
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    (folder / OUTPUT).write_text(render(values, corner, seed))
    return {name: values[name] for name in NAMES}


def main(argv):
    folder = pathlib.Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = collect(folder)
    except ParameterError as error:
        print(f"model_parameters: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
