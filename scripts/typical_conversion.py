#!/usr/bin/env python3
# =============================================================================
# typical_conversion.py  --  one calibrated conversion at a corner
# =============================================================================

import argparse
import math
import os
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import convert_run

ROOT = convert_run.ROOT
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
COMBINED = PDK / "libs.tech" / "combined"
KIT_INIT = PDK / "libs.tech" / "ngspice" / "spinit"
LEAVES = ["arccap_bridge", "arccap_finedac", "arccap_comparator", "arccap_bias"]

# The drawn residue amplifier is simulated from the netlist that the sign-off
# simulates (its extraction with each transistor's fingers as one device),
# because the bridge units carry the plate parasitic that the drawn C2 has
# and its schematic lacks.
DRAWN = pathlib.Path("build") / "extracted" / "arccap_resamp.merged.spice"

FULL_SCALE_FF = 500.0

# the locked corners: process, res and cap files, supply, temperature
CORNERS = {
    "tt":   {"process": "tt", "res": "nom",  "cap": "nom",  "vdd": 1.8, "temp": 27},
    "slow": {"process": "ss", "res": "high", "cap": "high", "vdd": 1.7, "temp": -40},
    "fast": {"process": "ff", "res": "low",  "cap": "low",  "vdd": 1.9, "temp": 85},
}

# rescap files name the nominal corner typical
RESCAP = {"nom": "typical", "high": "high", "low": "low"}


class InputError(Exception):
    pass


# ---------------------------------------------------------------- corner header

def header(corner="tt"):
    setting = CORNERS[corner]
    process, res, cap = setting["process"], setting["res"], setting["cap"]
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{cap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1"
             " process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {COMBINED / name}" for name in files]
    lines += [f".temp {setting['temp']}", f".param vdd={setting['vdd']}"]
    return lines


def simulator_init(folder):
    """ngspice reads the kit's own settings (HSPICE compatibility) from folder."""
    try:
        settings = KIT_INIT.read_text()
    except FileNotFoundError:
        raise convert_run.ConversionError(f"the kit has no ngspice settings at {KIT_INIT}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(settings + "set num_threads=1\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    return folder


# ---------------------------------------------------------------- arguments

def sensor_value(text):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"the sensor must be a number of fF, not '{text}'")
    if not math.isfinite(value) or not 0 <= value <= FULL_SCALE_FF:
        raise InputError(f"the sensor must lie within 0 to {FULL_SCALE_FF:g} fF, not {text}")
    return value


def corner_name(text):
    if text not in CORNERS:
        raise InputError(f"unknown corner '{text}': name one of {', '.join(CORNERS)}")
    return text


def arguments(argv):
    parser = argparse.ArgumentParser(prog="typical_conversion",
                                     description="Convert one sensor value on the transistors.")
    parser.add_argument("--sensor", default="250", help="sensor capacitance in fF, 0 to 500")
    parser.add_argument("--corner", default="tt", help=f"one of {', '.join(CORNERS)}")
    options = parser.parse_args(argv)
    return sensor_value(options.sensor), corner_name(options.corner)


# ---------------------------------------------------------------- calibration

def reading_ff(code, code_zero, code_full):
    """Capacitance from the corner's own codes of 0 and 500 fF."""
    if code_full <= code_zero:
        raise convert_run.ConversionError(
            f"the code does not rise from 0 to {FULL_SCALE_FF:g} fF ({code_zero} to {code_full})")
    return FULL_SCALE_FF * (code - code_zero) / (code_full - code_zero)


def convert(folder, corner, sensors):
    leaves = [ROOT / "build" / "xschem" / f"{leaf}.spice" for leaf in LEAVES] + [ROOT / DRAWN]
    missing = [str(path) for path in leaves if not path.is_file()]
    if missing:
        raise convert_run.ConversionError(f"no netlist {', '.join(missing)}; run make")
    lines = header(corner) + [convert_run.TOLERANCE]

    def one(label):
        run_folder = convert_run.prepare(folder / f"sensor_{label}", lines, leaves, sensors[label])
        return convert_run.simulate(run_folder)

    with ThreadPoolExecutor(len(sensors)) as pool:
        return dict(zip(sensors, pool.map(one, sensors)))


def report(sensor, corner, results):
    setting = CORNERS[corner]
    zero, value, full = (results[label] for label in ("zero", "sensor", "full"))
    reading = reading_ff(value["code"], zero["code"], full["code"])
    missing = [name for name in convert_run.TIMING if name not in value]
    if missing:
        raise convert_run.ConversionError(f"the conversion printed no {', '.join(missing)}")
    flags = "  OVER" if value["over"] else ""
    return [
        f"sensor      = {sensor:g} fF at {corner} ({setting['process']}, {setting['vdd']} V,"
        f" {setting['temp']} C), transistors, residue amplifier extracted",
        f"code        = {int(value['code'])}{flags}",
        f"done        = {int(value['done'])}",
        f"over        = {int(value['over'])}",
        f"time        = {value['conversion_us']:.2f} us from START to DONE",
        f"power       = {value['power_mw']:.3f} mW from the supply, bias current included",
        f"calibration = codes {int(zero['code'])} at 0 fF and {int(full['code'])} at"
        f" {FULL_SCALE_FF:g} fF, same corner",
        f"capacitance = {reading:.2f} fF (two-point calibration at {corner})",
    ]


def main(argv):
    try:
        sensor, corner = arguments(argv)
    except InputError as error:
        print(f"typical_conversion: {error}", file=sys.stderr)
        return 2
    folder = ROOT / "build" / "typical" / corner
    sensors = {"zero": 0, "sensor": sensor, "full": FULL_SCALE_FF}
    try:
        simulator_init(ROOT / "build" / "typical" / "spice")
        lines = report(sensor, corner, convert(folder, corner, sensors))
    except convert_run.ConversionError as error:
        print(f"typical_conversion: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
