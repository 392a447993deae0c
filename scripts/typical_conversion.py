#!/usr/bin/env python3
# =============================================================================
# typical_conversion.py  --  one 250 fF conversion at the typical corner
# =============================================================================

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
COMBINED = PDK / "libs.tech" / "combined"
CELLS = PDK / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
LEAVES = ["arccap_bridge", "arccap_opamp", "arccap_finedac", "arccap_comparator", "arccap_bias"]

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


class ConversionError(Exception):
    pass


def header():
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1"
             " process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {COMBINED / name}" for name in MODEL_FILES]
    lines += [".temp 27", ".param vdd=1.8", f".include {CELLS}"]
    lines += [f".include {ROOT / 'build' / 'xschem' / leaf}.spice" for leaf in LEAVES]
    return "\n".join(lines) + "\n"


def compose(deck_text):
    title, _, body = deck_text.partition("\n")
    return title + "\n" + header() + body.replace("$ROOT", str(ROOT))


def read_code(log_text):
    values = {}
    for name in ("converter_250_code", "converter_250_done", "converter_250_over"):
        match = re.search(rf"^{name} = (\S+)$", log_text, re.MULTILINE)
        if not match:
            raise ConversionError(f"the run printed no {name}")
        try:
            values[name] = float(match.group(1))
        except ValueError:
            raise ConversionError(f"unparsed {name}: {match.group(1)}")
    if values["converter_250_done"] != 1:
        raise ConversionError("the converter never raised DONE")
    code = values["converter_250_code"]
    if code != int(code) or not 0 <= code <= 8191:
        raise ConversionError(f"no 13-bit code: {code}")
    return int(code), int(values["converter_250_over"])


def capacitance_ff(code):
    return (code - CODE_AT_ZERO) * CU_FF / 128


def main():
    folder = ROOT / "build" / "typical"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(compose((ROOT / "benches" / "typical.sp").read_text()))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    try:
        if result.returncode != 0:
            raise ConversionError(f"ngspice exited with {result.returncode}; see {folder}/run.log")
        code, over = read_code(result.stdout)
    except ConversionError as error:
        print(f"typical_conversion: {error}", file=sys.stderr)
        return 1
    print(f"sensor      = 250 fF at tt, 1.8 V, 27 C (transistor schematic)")
    print(f"code        = {code}{'  OVER' if over else ''}")
    print(f"capacitance = {capacitance_ff(code):.2f} fF (nominal transfer, before calibration)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
