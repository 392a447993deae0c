#!/usr/bin/env python3
# =============================================================================
# convert_run.py  --  one transistor conversion in a run folder
# =============================================================================

import fcntl
import hashlib
import math
import os
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "convert_one.sp"
TWICE_DECK = ROOT / "benches" / "convert_twice.sp"
BANK = ROOT / "build" / "sim" / "arccap_bank1.vvp"

# A loaded span takes the sequencer's 20-cycle division after RST_N rises at
# 1 us, so START waits until 24 us instead of 2 us.
START_US = 2.0
LOADED_START_US = 24.0
SPAN_LOW, SPAN_HIGH = 960, 1088

# At the default reltol of 1e-3 the 0 fF code at tt lands two codes (0.17 fF
# after calibration) away from the code that 3e-5, 1e-5 and 1e-6 agree on, and
# at 5e-5 the 40 fF code at slow still lands one code off.
TOLERANCE = ".option reltol=3e-5"

FIELDS = ("sensor_ff", "code", "over", "done", "offset_uv")
TIMING = ("conversion_us", "power_mw")
TWICE = ("residue_mv", "reset_drift_uv")
TIMING_LINE = re.compile(r"^(conversion_us|power_mw) = (\S+)\s*$", re.MULTILINE)
CODE_MAX = 8191


class ConversionError(Exception):
    pass


# ---------------------------------------------------------------- run folder

def sequencer_lines(image, span=None):
    """The d_cosim model of the sequencer bank, and when START may rise.

    A span in eighths of a code is loaded through the sequencer's span
    register after reset, in place of the 128.0 that the bank keeps.
    """
    arguments = [image]
    start = START_US
    if span is not None:
        if isinstance(span, bool) or not isinstance(span, int) or not SPAN_LOW <= span <= SPAN_HIGH:
            raise ConversionError(f"a loaded span must be a whole number of eighths within "
                                  f"{SPAN_LOW} to {SPAN_HIGH}, not {span}")
        arguments.append(f"+span={span}")
        start = LOADED_START_US
    listing = ", ".join(f'"{argument}"' for argument in arguments)
    return [f".param start_at = {start:g}u",
            f".model sequencer_bank d_cosim simulation=\"ivlng\" sim_args=[{listing}]"]


def prepare(folder, header_lines, cell_files, sensor, image=BANK, span=None):
    """Write the small includes that the converter decks read.

    The sensor is a number in fF, or a SPICE expression in farads that may
    use the deck's own parameters (cu_cell).
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text("\n".join(header_lines) + "\n")
    (folder / "cells.spice").write_text("".join(f".include {path}\n" for path in cell_files))
    value = f"{{{sensor}}}" if isinstance(sensor, str) else f"{number(sensor)}f"
    (folder / "sensor.spice").write_text(f".param sensor = {value}\n")
    image = pathlib.Path(image)
    (folder / "sequencer.spice").write_text("\n".join(sequencer_lines(image.name, span)) + "\n")
    link = folder / image.name
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(image)
    return folder


def number(value):
    """A sensor value as its shortest exact text, so that 250 and 250.0 read alike."""
    text = f"{value:g}"
    return text if float(text) == float(value) else repr(float(value))


# ---------------------------------------------------------------- runs shared by benches

# Benches of one sign-off run simulate some conversions on the same netlist,
# corner and seed: the converter bench's 0, 250 and 500 fF are also the
# agreement bench's, its slow and fast 500 fF the single conversion of the
# two-in-a-row bench, and the slow calibration pairs also the boundary
# bench's first run. Such a run is simulated once, under a lock, and the
# others take its log, which names the folder that ran it. Nothing is kept
# from one sign-off run to the next, since signoff empties its folder first.
SHARED_FOLDER = ".shared_runs"
INPUTS = ("header.spice", "cells.spice", "sensor.spice", "sequencer.spice")
OUTPUTS = ("waves.txt",)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
IMAGE = re.compile(r'sim_args=\["([^"]+)"')


def shared_root():
    """Folder of the runs shared within this sign-off run, or None outside one."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        return None
    return pathlib.Path(folder).resolve().parents[1] / SHARED_FOLDER


def netlist_text(path, depth=0):
    """What a SPICE file simulates: its lines without comments, with the files
    that it includes in their place, except the kit's model files."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except (FileNotFoundError, UnicodeDecodeError) as error:
        raise ConversionError(f"cannot read {path}: {error}")
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    kept = []
    for line in lines:
        if line.startswith("*"):
            continue
        match = INCLUDE.match(line)
        if match and depth < 3 and not match[1].startswith(kit):
            kept.append(netlist_text(match[1], depth + 1))
        else:
            kept.append(line)
    return "\n".join(kept)


def run_key(folder, deck):
    """A digest of all that the run simulates: the deck, the run folder's
    includes with what they include, and the sequencer image."""
    folder = pathlib.Path(folder)
    digest = hashlib.sha256(pathlib.Path(deck).read_bytes())
    for name in INPUTS:
        digest.update(f"\n{name}\n{netlist_text(folder / name)}".encode())
    image = IMAGE.search((folder / "sequencer.spice").read_text())
    if not image:
        raise ConversionError(f"no sequencer image named in {folder}/sequencer.spice")
    digest.update((folder / image[1]).read_bytes())
    return digest.hexdigest()[:32]


def simulate_deck(folder, deck):
    environment = dict(os.environ, ROOT=str(ROOT))
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ConversionError(f"ngspice exited with {result.returncode}; see {folder}/run.log")
    return result.stdout


def run_deck(folder, deck):
    """Run deck in folder and return what ngspice printed, or take the printout
    of the same run made earlier in this sign-off run."""
    folder = pathlib.Path(folder)
    root = shared_root()
    if root is None:
        return simulate_deck(folder, deck)
    entry = root / run_key(folder, deck)
    root.mkdir(parents=True, exist_ok=True)
    with open(root / f"{entry.name}.lock", "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (entry / "stdout.txt").is_file():
            source = (entry / "source.txt").read_text().strip()
            (folder / "run.log").write_text(f"* the same run as {source}, whose log follows\n"
                                            + (entry / "run.log").read_text())
            for name in OUTPUTS:
                if (entry / name).is_file():
                    shutil.copyfile(entry / name, folder / name)
            return (entry / "stdout.txt").read_text()
        text = simulate_deck(folder, deck)
        staging = root / f"{entry.name}.staging"
        shutil.rmtree(staging, ignore_errors=True)
        staging.mkdir()
        (staging / "stdout.txt").write_text(text)
        (staging / "source.txt").write_text(f"{folder.resolve()}\n")
        shutil.copyfile(folder / "run.log", staging / "run.log")
        for name in OUTPUTS:
            if (folder / name).is_file():
                shutil.copyfile(folder / name, staging / name)
        staging.rename(entry)
        return text


def simulate(folder):
    """Run the single conversion in folder and return the converter's figures."""
    text = run_deck(folder, DECK)
    check_load(pathlib.Path(folder) / "sequencer.spice", text)
    return read_converter(text)


def check_load(include, log_text):
    """A span named in the run folder's sequencer include must have been loaded,
    because a refused load leaves the bank's outputs frozen and ngspice exits 0."""
    try:
        named = re.search(r'"\+span=(\d+)"', pathlib.Path(include).read_text())
    except FileNotFoundError:
        raise ConversionError(f"no sequencer include {include}")
    if named and f"loaded SPAN {named[1]}" not in log_text:
        raise ConversionError(f"the sequencer never loaded SPAN {named[1]}")


def simulate_twice(folder):
    """Run two conversions in a row in folder and return the figures of each."""
    return read_twice(run_deck(folder, TWICE_DECK))


# ---------------------------------------------------------------- log reading

def read_converter(log_text, converter="one"):
    """Figures of the lines converter_CONVERTER_FIELD, and the timing."""
    line = re.compile(rf"^converter_{converter}_(\w+) = (\S+)\s*$", re.MULTILINE)
    values = {}
    for pattern in (line, TIMING_LINE):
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


def read_twice(log_text):
    """Both conversions of benches/convert_twice.sp, and the reset's drift."""
    passes = {converter: read_converter(log_text, converter) for converter in ("first", "second")}
    restarted = re.search(r"^restarted = (\S+)\s*$", log_text, re.MULTILINE)
    if restarted is None or restarted[1] != "1":
        raise ConversionError("DONE did not fall between the two conversions")
    for name in TWICE:
        found = re.search(rf"^{name} = (\S+)\s*$", log_text, re.MULTILINE)
        try:
            passes[name] = float(found[1])
        except (TypeError, ValueError):
            raise ConversionError(f"the run printed no {name}")
        if not math.isfinite(passes[name]):
            raise ConversionError(f"{name} is not finite: {found[1]}")
    return passes
