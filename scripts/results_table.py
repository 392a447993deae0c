#!/usr/bin/env python3
# =============================================================================
# results_table.py  --  README results table from the sign-off output
# =============================================================================
"""Writes the README's results table from the last sign-off run.

For each configuration the rows come from the configuration and the files
that it includes, the values from build/signoff/NAME/spec/values.csv and the
status from spec/table.md, both written by signoff. The table replaces what
stands between the two marker lines of the README.
"""

import argparse
import csv
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIGS = ("signoff/arccap.toml", "signoff/resamp.toml")
CORNERS = ("tt", "slow", "fast")

BEGIN = "<!-- results table: begin -->"
END = "<!-- results table: end -->"
SHEET_BEGIN = ".. results table: begin"
SHEET_END = ".. results table: end"
COMMAND = "make results"
HEADER = ["Row", "Bench", "From", "Limit", *CORNERS]

# benches whose figures are not a transistor simulation
FROM_BENCH = {
    "model":     "model",
    "agree":     "extracted and model",
    "sequencer": "RTL and model",
    "reset":     "RTL",
    "flow":      "routed",
}

# the saturation margin is read on a schematic copy beside the drawn op-amp
FROM_ROW = {"opamp_saturation": "schematic copy"}

STATISTICS = {"3sigma": "mean and 3 sigma", "sigma": "sigma", "mean": "mean",
              "sigma/mean": "sigma over mean"}

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
EXTRACTED = re.compile(r"^\* \S+, extracted by ", re.MULTILINE)


class TableError(Exception):
    pass


# ---------------------------------------------------------------- configuration

def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise TableError(f"no configuration {path}")
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path} is not TOML: {error}")


def configuration(root, path):
    """Rows of a configuration in file order, locked ones marked, and its name."""
    text = load_toml(root / path)
    rows = []
    includes = text.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for row in load_toml(root / include).get("spec", []):
            rows.append(dict(row, locked=True))
    rows += [dict(row, locked=False) for row in text.get("spec", [])]
    for row in rows:
        for key in ("name", "figure"):
            if key not in row:
                raise TableError(f"a row of {path} has no {key}")
    name = text.get("name", pathlib.Path(path).stem)
    return name, rows


# ---------------------------------------------------------------- sign-off output

def read_values(path):
    """Values of each row at each corner, from values.csv."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except FileNotFoundError:
        raise TableError(f"no {path}: run make signoff first")
    if not lines or lines[0] != VALUES_HEADER:
        raise TableError(f"{path} does not start with {','.join(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise TableError(f"{path} line {number} has {len(line)} fields")
        row, where, text = line[0], line[1], line[2]
        corner = re.split(r"[ ,]", where, maxsplit=1)[0]
        if corner not in CORNERS:
            raise TableError(f"{path} line {number} names no corner: '{where}'")
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path} line {number} has no number: '{text}'")
        if not math.isfinite(value):
            raise TableError(f"{path} line {number} is not finite: '{text}'")
        values.setdefault(row, {}).setdefault(corner, []).append(value)
    return values


def read_status(path):
    """Status of each row, by the row's about text, from table.md."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise TableError(f"no {path}: run make signoff first")
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines if line.strip()]
    if len(cells) < 2 or cells[0] != TABLE_HEADER:
        raise TableError(f"{path} does not start with the sign-off table header")
    status = {}
    for line in cells[2:]:
        if len(line) != len(TABLE_HEADER):
            raise TableError(f"{path} has a line of {len(line)} cells: {' | '.join(line)}")
        status[line[0]] = line[-1]
    return status


def source(row, bench, spec_folder):
    """Where a row's figure comes from: its bench's simulated netlists."""
    if row["name"] in FROM_ROW:
        return FROM_ROW[row["name"]]
    if bench in FROM_BENCH:
        return FROM_BENCH[bench]
    netlists = sorted((spec_folder / bench).glob("*/cells.spice"))
    if not netlists:
        raise TableError(f"no run of bench {bench} under {spec_folder}")
    extracted = any(EXTRACTED.search(path.read_text()) for path in netlists)
    return "extracted" if extracted else "schematic"


# ---------------------------------------------------------------- cells

def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        if low == -high:
            return f"within ±{number(high)}{unit}"
        return f"{number(low)} to {number(high)}{unit}"
    if high is not None:
        return f"at most {number(high)}{unit}"
    if low is not None:
        return f"at least {number(low)}{unit}"
    raise TableError(f"row {row['name']} has no limit")


def label(row, met):
    notes = []
    if not row["locked"]:
        notes.append("project")
    if row.get("samples"):
        notes.append(f"{row['samples']} samples")
    if row.get("statistic"):
        notes.append(STATISTICS.get(row["statistic"], row["statistic"]))
    for name, setting in row.get("at", {}).items():
        unit = {"temp": " C", "vdd": " V"}.get(name, "")
        notes.append(f"{name} {setting}{unit}" if not unit else f"{setting}{unit}")
    if row.get("stretch"):
        notes.append("stretch")
    if not met:
        notes.append("unmet")
    return f"{row['name']} ({', '.join(notes)})" if notes else row["name"]


def corner_cell(row, values, corner):
    corners = row.get("corners", CORNERS)
    if corner not in corners:
        return ""
    found = values.get(row["name"], {}).get(corner)
    if not found:
        return "no value"
    if len(found) == 1:
        return number(found[0])
    return f"{number(min(found))} to {number(max(found))}"


# ---------------------------------------------------------------- table

def table(root, build, configs):
    """Cells of every row, the locked rows first."""
    locked, project = [], []
    for path in configs:
        name, rows = configuration(root, path)
        spec_folder = build / name / "spec"
        values = read_values(spec_folder / "values.csv")
        status = read_status(spec_folder / "table.md")
        keys = [row.get("about", row["name"]) for row in rows]
        twins = sorted({key for key in keys if keys.count(key) > 1})
        if twins:
            raise TableError(f"rows of {path} share the text that table.md names them by: {twins[0]}")
        known = {row["name"] for row in rows}
        strays = sorted(set(values) - known)
        if strays:
            raise TableError(f"{spec_folder / 'values.csv'} has rows that {path} lacks: {', '.join(strays)}")
        for row in rows:
            key = row.get("about", row["name"])
            if key not in status:
                raise TableError(f"{spec_folder / 'table.md'} has no line for row {row['name']}")
            met = status[key].startswith("met")
            bench = row["figure"].split(".", 1)[0]
            line = [label(row, met), bench, source(row, bench, spec_folder), limit(row)]
            line += [corner_cell(row, values, corner) for corner in CORNERS]
            (locked if row["locked"] else project).append(line)
    return locked + project


def markdown(cells):
    lines = [f"| {' | '.join(HEADER)} |", f"|{'|'.join('---' for _ in HEADER)}|"]
    return lines + [f"| {' | '.join(line)} |" for line in cells]


def restructured(cells):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 34 12 14 16 8 8 8", ""]
    for line in [HEADER] + cells:
        lines.append(f"   * - {line[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in line[1:]]
    return lines


def splice(text, begin, end, body, what):
    """text with body between its begin and end marker lines."""
    if text.count(begin) != 1 or text.count(end) != 1:
        raise TableError(f"{what} must hold each marker line once: {begin} and {end}")
    head, rest = text.split(begin, 1)
    middle, tail = rest.split(end, 1)
    if not head.endswith("\n") or not tail.startswith("\n"):
        raise TableError(f"each marker of {what} must stand on a line of its own")
    return head + begin + "\n" + body + end + tail


def note(configs, quote):
    sources = " and ".join(configs)
    return (f"Generated by {quote}{COMMAND}{quote} (scripts/results_table.py) from what the last"
            f" {quote}signoff run{quote} of {sources} wrote under build/signoff; not edited by hand.")


def replace(readme_text, cells, configs):
    body = note(configs, "`") + "\n\n" + "\n".join(markdown(cells)) + "\n"
    return splice(readme_text, BEGIN, END, body, "the README")


def replace_sheet(sheet_text, cells, configs):
    body = ("..\n   " + note(configs, "") + "\n\n" + "\n".join(restructured(cells)) + "\n\n")
    return splice(sheet_text, SHEET_BEGIN, SHEET_END, body, "the datasheet")


def main(argv):
    parser = argparse.ArgumentParser(prog="results_table")
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    parser.add_argument("--sheet", default=str(ROOT / "doc" / "datasheet.rst"))
    parser.add_argument("--build", default=str(ROOT / "build" / "signoff"))
    parser.add_argument("configs", nargs="*", default=list(CONFIGS))
    options = parser.parse_args(argv)
    readme, sheet = pathlib.Path(options.readme), pathlib.Path(options.sheet)
    try:
        cells = table(ROOT, pathlib.Path(options.build), options.configs)
        readme_text = replace(readme.read_text(), cells, options.configs)
        sheet_text = replace_sheet(sheet.read_text(), cells, options.configs)
    except (TableError, FileNotFoundError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    readme.write_text(readme_text)
    sheet.write_text(sheet_text)
    print(f"results_table: wrote {len(cells)} rows into {readme} and {sheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
