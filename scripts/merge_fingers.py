#!/usr/bin/env python3
# =============================================================================
# merge_fingers.py  --  one multi-finger device per drawn transistor
# =============================================================================
"""Writes an extracted netlist with the fingers of each drawn transistor as one
device, as the schematic has them.

Magic extracts every gate finger as a device of its own, so the drawn
residue amplifier reaches a converter bench as 214 transistors where its
schematic has 28, and a transistor conversion spends about 40 % of its time
evaluating them. Fingers that share their model, gate, bulk, length, width,
drain and source areas and perimeters, and their drain and source nets
(either way round where drain and source are alike) are written as one
device with the widths, areas and perimeters summed and nf fingers. BSIM4
treats such a device as nf fingers of W/nf, and the kit's mismatch scales
with 1/sqrt(L·W), so a mismatch sample of the merged device has the spread
of its fingers together. Every other line, the parasitic capacitors among
them, is copied as it stands.

Usage: merge_fingers.py EXTRACTED OUTPUT
"""

import pathlib
import re
import sys

TRANSISTOR = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
SUMMED = ("ad", "as", "pd", "ps", "w")
ALLOWED = {"ad", "as", "pd", "ps", "w", "l"}
NUMBER = re.compile(r"^[0-9.]+(e[-+]?[0-9]+)?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def parse_device(line, number):
    """Name, nets, model and parameters of a transistor line, or None for any
    other line. A transistor line that cannot be read is an error."""
    tokens = line.split()
    if not tokens or not tokens[0].upper().startswith("X"):
        return None
    models = [index for index, token in enumerate(tokens) if TRANSISTOR.match(token)]
    if not models:
        return None
    index = models[0]
    nets, model = tokens[1:index], tokens[index]
    if len(nets) != 4:
        raise NetlistError(f"line {number}: a transistor with {len(nets)} nets: {line}")
    parameters = {}
    for token in tokens[index + 1:]:
        name, equals, value = token.partition("=")
        if not equals or not NUMBER.match(value):
            raise NetlistError(f"line {number}: unread parameter '{token}': {line}")
        parameters[name.lower()] = value
    return tokens[0], nets, model, parameters


def merge_key(nets, model, parameters):
    """Fingers with equal keys are one device; None keeps the line as it is."""
    if set(parameters) != ALLOWED:
        return None
    drain, gate, source, bulk = nets
    alike = parameters["ad"] == parameters["as"] and parameters["pd"] == parameters["ps"]
    ends = tuple(sorted((drain, source))) if alike else (drain, source)
    return (model, gate, bulk, ends, *(parameters[name] for name in sorted(ALLOWED)))


def merged_line(name, nets, model, fingers):
    """One device line for the fingers, each a parameter dictionary."""
    first = fingers[0]
    sums = {key: sum(float(finger[key]) for finger in fingers) for key in SUMMED}
    return (f"{name} {' '.join(nets)} {model} ad={sums['ad']:.6g} pd={sums['pd']:.6g} "
            f"as={sums['as']:.6g} ps={sums['ps']:.6g} w={sums['w']:.6g} l={first['l']} "
            f"nf={len(fingers)}")


def merge(text):
    """The netlist text with the fingers of each transistor merged, and the
    numbers of transistor lines before and after."""
    lines = text.splitlines()
    groups = {}
    order = []
    for number, line in enumerate(lines, 1):
        if line.startswith("+"):
            previous = lines[number - 2] if number > 1 else ""
            if parse_device(previous, number - 1) is not None:
                raise NetlistError(f"line {number}: a transistor line continues, which this script does not read")
        device = parse_device(line, number)
        if device is None:
            order.append(("line", line))
            continue
        name, nets, model, parameters = device
        key = merge_key(nets, model, parameters)
        if key is None:
            order.append(("line", line))
            continue
        if key not in groups:
            groups[key] = (name, nets, model, [], line)
            order.append(("group", key))
        groups[key][3].append(parameters)
    before = sum(1 for number, line in enumerate(lines, 1) if parse_device(line, number) is not None)
    out = []
    for kind, item in order:
        if kind == "line":
            out.append(item)
        else:
            name, nets, model, fingers, line = groups[item]
            out.append(merged_line(name, nets, model, fingers) if len(fingers) > 1 else line)
    after = sum(1 for number, line in enumerate(out, 1) if parse_device(line, number) is not None)
    if after == 0:
        raise NetlistError("the netlist holds no transistor")
    return "\n".join(out) + "\n", before, after


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED OUTPUT", file=sys.stderr)
        return 1
    source, target = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    try:
        text = source.read_text()
        if not re.search(r"^\.subckt\s", text, re.MULTILINE | re.IGNORECASE):
            raise NetlistError(f"{source} holds no .subckt")
        merged, before, after = merge(text)
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    first, _, rest = merged.partition("\n")
    note = (f"* transistor fingers merged by scripts/merge_fingers.py from {source.name}: "
            f"{before} devices as {after}\n")
    target.write_text(first + "\n" + note + rest)
    print(f"merge_fingers: {before} transistor lines as {after}, written to {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
