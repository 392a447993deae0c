#!/usr/bin/env python3
# =============================================================================
# convert_run.py  --  one transistor conversion in a run folder
# =============================================================================

import math
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "convert_one.sp"
BANK = ROOT / "build" / "sim" / "arccap_bank1.vvp"

FIELDS = ("sensor_ff", "code", "over", "done", "offset_uv")
TIMING = ("conversion_us", "power_mw")
LINE = re.compile(r"^converter_one_(\w+) = (\S+)\s*$", re.MULTILINE)
TIMING_LINE = re.compile(r"^(conversion_us|power_mw) = (\S+)\s*$", re.MULTILINE)
CODE_MAX = 8191


class ConversionError(Exception):
    pass


# ---------------------------------------------------------------- run folder

def prepare(folder, header_lines, cell_files, sensor):
    """Write the three small includes that benches/convert_one.sp reads.

    The sensor is a number in fF, or a SPICE expression in farads that may
    use the deck's own parameters (cu_cell).
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text("\n".join(header_lines) + "\n")
    (folder / "cells.spice").write_text("".join(f".include {path}\n" for path in cell_files))
    value = f"{{{sensor}}}" if isinstance(sensor, str) else f"{sensor}f"
    (folder / "sensor.spice").write_text(f".param sensor = {value}\n")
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
    for pattern in (LINE, TIMING_LINE):
        for name, text in pattern.findall(log_text):
            try:
                values[name] = float(text)
            except ValueError:
                raise ConversionError(f"unparsed {name}: {text}")
            if not math.isfinite(values[name]):
                raise ConversionError(f"{name} is not finite: {text}")
    missing = [name for name in FIELDS if name not in values]
    if missing:
        raise ConversionError(f"the run printed no {', '.join(missing)}")
    if values["done"] != 1:
        raise ConversionError("the converter never raised DONE")
    code = values["code"]
    if code != int(code) or not 0 <= code <= CODE_MAX:
        raise ConversionError(f"no 13-bit code: {code}")
    return values
