#!/usr/bin/env python3
# =============================================================================
# typical_conversion.py  --  one 250 fF conversion at the typical corner
# =============================================================================

import os
import pathlib
import sys

import convert_run

ROOT = convert_run.ROOT
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
COMBINED = PDK / "libs.tech" / "combined"
LEAVES = ["arccap_bridge", "arccap_resamp", "arccap_finedac", "arccap_comparator", "arccap_bias"]

# nominal transfer N = 128*Cs/Cu + 192 with Cu = 10.125 fF
CU_FF = 10.125
CODE_AT_ZERO = 192

MODEL_FILES = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]


def header():
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1"
             " process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {COMBINED / name}" for name in MODEL_FILES]
    lines += [".temp 27", ".param vdd=1.8"]
    return lines


def capacitance_ff(code):
    return (code - CODE_AT_ZERO) * CU_FF / 128


def main():
    folder = ROOT / "build" / "typical"
    leaves = [ROOT / "build" / "xschem" / f"{leaf}.spice" for leaf in LEAVES]
    convert_run.prepare(folder, header(), leaves, 250)
    try:
        figures = convert_run.simulate(folder)
    except convert_run.ConversionError as error:
        print(f"typical_conversion: {error}", file=sys.stderr)
        return 1
    code = int(figures["code"])
    print(f"sensor      = 250 fF at tt, 1.8 V, 27 C (transistor schematic)")
    print(f"code        = {code}{'  OVER' if figures['over'] else ''}")
    print(f"capacitance = {capacitance_ff(code):.2f} fF (nominal transfer, before calibration)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
