#!/usr/bin/env python3
# =============================================================================
# convert_run.py  --  one transistor conversion in a run folder
# =============================================================================

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "convert_one.sp"
BANK = ROOT / "build" / "sim" / "arccap_bank1.vvp"

FIELDS = ("sensor_ff", "code", "over", "done", "offset_uv")
LINE = re.compile(r"^converter_one_(\w+) = (\S+)\s*$", re.MULTILINE)
CODE_MAX = 8191


class ConversionError(Exception):
    pass


# ---------------------------------------------------------------- run folder

def prepare(folder, header_lines, cell_files, sensor_ff):
    """Write the three small includes that benches/convert_one.sp reads."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text("\n".join(header_lines) + "\n")
    (folder / "cells.spice").write_text("".join(f".include {path}\n" for path in cell_files))
    (folder / "sensor.spice").write_text(f".param sensor = {sensor_ff}f\n")
    bank = folder / BANK.name
    if bank.is_symlink() or bank.exists():
        bank.unlink()
    bank.symlink_to(BANK)
    return folder


def simulate(folder):
    """Run the deck in folder and return the converter's figures."""
    folder = pathlib.Path(folder)
    environment = dict(os.environ, ROOT=str(ROOT))
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ConversionError(f"ngspice exited with {result.returncode}; see {folder}/run.log")
    return read_converter(result.stdout)


# ---------------------------------------------------------------- log reading

def read_converter(log_text):
    values = {}
    for name, text in LINE.findall(log_text):
        try:
            values[name] = float(text)
        except ValueError:
            raise ConversionError(f"unparsed converter_one_{name}: {text}")
    missing = [name for name in FIELDS if name not in values]
    if missing:
        raise ConversionError(f"the run printed no {', '.join(missing)}")
    if values["done"] != 1:
        raise ConversionError("the converter never raised DONE")
    code = values["code"]
    if code != int(code) or not 0 <= code <= CODE_MAX:
        raise ConversionError(f"no 13-bit code: {code}")
    return values
