#!/usr/bin/env python3
# =============================================================================
# gen_leaves.py  --  writes the op-amp, bias and comparator schematics
# =============================================================================
"""Write cells/arccap_opamp.sch, cells/arccap_bias.sch and cells/arccap_comparator.sch.

Every device is one row of a table below, with the reason for its size; the
row order is the netlist order. Run from anywhere.
"""

import collections
import sys

import generated
from xschem_writer import Sheet, pins

SCRIPT = "tools/gen_leaves.py"

Device = collections.namedtuple("Device", "kind name model nets size reason at")


def fet(name, model, nets, size, reason, at=None):
    """nets: drain gate source bulk; size: (W, L, nf)."""
    return Device("fet", name, model, nets.split(), size, reason, at)


def res(name, model, nets, length, reason, at=None):
    """nets: P M B."""
    return Device("res", name, model, nets.split(), length, reason, at)


def cap(name, nets, side, reason, at=None):
    """nets: c0 (top plate) c1; side: W = L in um."""
    return Device("cap", name, "cap_mim_m3_1", nets.split(), side, reason, at)


# ---------------------------------------------------------------- op-amp

OPAMP_PORTS = [("ipin", "INP"), ("ipin", "INN"), ("opin", "OUT"), ("ipin", "MIL"),
               ("ipin", "VBN"), ("ipin", "VBNC"), ("iopin", "VDD"), ("iopin", "VSS")]

OPAMP = [
    fet("MTAIL",    "nfet_01v8",     "TAILC VBN   VSS   VSS", (64, 1, 16),
        "eight 4 um fingers of the 10 uA bias unit: 80 uA of tail for gm against the large Cc"),
    fet("MTAILC",   "nfet_01v8",     "TAIL  VBNC  TAILC VSS", (64, 1, 16),
        "cascode sized as the tail; at the slow corner it keeps 0.1 V Vds under the pair"),
    fet("MINP",     "nfet_01v8_lvt", "X     INP   TAIL  VSS", (60, 2, 6),
        "lvt leaves the tail 0.26 V at the slow corner; W = 60 near weak inversion for gm, "
        "L = 2 for gain"),
    fet("MINN",     "nfet_01v8_lvt", "MIR   INN   TAIL  VSS", (60, 2, 6),
        "matched to MINP"),
    fet("MLOADD",   "pfet_01v8_lvt", "MIR   MIR   VDD   VDD", (32, 1.5, 2),
        "one sixth of MOUT at one sixth of its current, so X sits at the diode voltage "
        "at every corner"),
    fet("MLOAD",    "pfet_01v8_lvt", "X     MIR   VDD   VDD", (32, 1.5, 2),
        "matched to MLOADD"),
    fet("MOUT",     "pfet_01v8_lvt", "OUT   X     VDD   VDD", (192, 1.5, 12),
        "150 uA at Vdsat near 0.2 V for the upper swing, L = 1.5 for second-stage gain"),
    fet("MSINK",    "nfet_01v8",     "SINK  VBN   VSS   VSS", (120, 1, 30),
        "fifteen bias units, 150 uA for slew and the second pole"),
    fet("MSINKC",   "nfet_01v8",     "OUT   VBNC  SINK  VSS", (120, 1, 30),
        "cascode raises the second-stage gain, output still reaches 0.3 V"),
    res("RZERO",    "res_high_po_0p69", "X ZERO VSS", 2.5,
        "1.7 kohm against 1/gm of MOUT near 0.75 kohm: the zero lands near 30 MHz in reset "
        "and offsets the T-switch pole"),
    cap("CMILLER",  "ZERO  OUT", 28.5,
        "Cc 1.64 pF, large for the noise frozen at reset; with the pair it sets GBW near "
        "60 MHz; bottom plate on OUT"),
    fet("MMILN",    "nfet_01v8_lvt", "ZERO  MIL   EXTRA VSS", (8, 0.15, 2),
        "lvt half of the MIL gate, ZERO sits near 1.1 V; on-resistance small against RZERO"),
    fet("MMILP",    "pfet_01v8_lvt", "EXTRA MILB  ZERO  VDD", (8, 0.35, 2),
        "p half of the MIL gate at the minimum lvt length"),
    cap("CRESET1",  "EXTRA OUT", 28.5,
        "copy of CMILLER; the three copies make 4 x Cc in reset"),
    cap("CRESET2",  "EXTRA OUT", 28.5, "copy of CMILLER"),
    cap("CRESET3",  "EXTRA OUT", 28.5, "copy of CMILLER"),
    cap("CBIAS",    "VBN   VSS", 31.5,
        "2 pF with the 200 kohm in the bias block puts the VBN filter near 0.3 MHz, "
        "below the reset loop"),
    cap("CBIASC",   "VBNC  VSS", 22,
        "1 pF on the 30 kohm of the cascode diode, a 5 MHz filter; a filter as slow as on VBN "
        "left a 0.6 us settling tail"),
    fet("MMILINVN", "nfet_01v8",     "MILB  MIL   VSS   VSS", (0.42, 0.15, 1),
        "minimum inverter for the MIL complement"),
    fet("MMILINVP", "pfet_01v8",     "MILB  MIL   VDD   VDD", (1, 0.15, 1),
        "minimum inverter, p side"),
]


# ---------------------------------------------------------------- bias

BIAS_PORTS = [("ipin", "IBIAS"), ("opin", "VBN"), ("opin", "VBNC"),
              ("iopin", "VDD"), ("iopin", "VSS")]

BIAS = [
    fet("MREF",    "nfet_01v8", "REFC   IBIAS  VSS    VSS", (8, 1, 2),
        "unit of every NMOS current source, 4 um fingers, Vov near 0.1 V at 10 uA"),
    fet("MREFC",   "nfet_01v8", "IBIAS  VBNC   REFC   VSS", (8, 1, 2),
        "cascode like those of the op-amp, so that the mirrors see equal Vds"),
    res("RFILTER", "res_high_po_0p35", "IBIAS VBN VSS", 200,
        "200 kohm to the mirror gates, a noise filter with the capacitor on VBN in the op-amp; "
        "carries no DC"),
    fet("MHALF",   "nfet_01v8", "HALFC  IBIAS  VSS    VSS", (4, 1, 1),
        "half a unit, 5 uA for the cascode bias branch"),
    fet("MHALFC",  "nfet_01v8", "PDIODE VBNC   HALFC  VSS", (4, 1, 1),
        "cascode of MHALF"),
    fet("MPDIODE", "pfet_01v8", "PDIODE PDIODE VDD    VDD", (4, 1, 1),
        "unity PMOS mirror, L = 1 for matching"),
    fet("MPOUT",   "pfet_01v8", "VBNC   PDIODE VDD    VDD", (4, 1, 1),
        "returns 5 uA into the cascode diode"),
    fet("MCASC",   "nfet_01v8", "VBNC   VBNC   VSS    VSS", (1.5, 4.5, 1),
        "W/L 1/24 of a unit at half current puts VBNC near 0.9 V, 0.19 V Vds for the sources"),
]


# ---------------------------------------------------------------- comparator

COMPARATOR_PORTS = [("ipin", "INP"), ("ipin", "INN"), ("ipin", "CLK"),
                    ("opin", "OUT"), ("iopin", "VDD"), ("iopin", "VSS")]

PAIR       = (4,   0.5,  2)
TAIL       = (1,   0.5,  1)
LATCH      = (2,   0.3,  1)
PRECHARGE  = (1,   0.15, 1)
INVERTER_N = (0.5, 0.15, 1)
INVERTER_P = (1,   0.15, 1)
NAND       = (1,   0.15, 1)

COMPARATOR_SECTIONS = [
    (100,  -1030, "StrongARM latch"),
    (1100, -430,  "output buffers"),
    (1700, -1030, "set-reset latch"),
]

# The output buffers present the same load to xp and xn at every precharge,
# whatever the latch holds. The SR latch is OUT = NAND(xpd, outb),
# outb = NAND(xnd, OUT).
COMPARATOR = [
    fet("M1",  "nfet_01v8", "dp   INP  tail VSS", PAIR,
        "input pair: W*L for 15 mV offset at 3 sigma, no larger, as its gate charge kicks "
        "the floating top plate", (200, -300)),
    fet("M2",  "nfet_01v8", "dn   INN  tail VSS", PAIR, "matched to M1", (700, -300)),
    fet("M3",  "nfet_01v8", "tail CLK  VSS  VSS", TAIL,
        "tail: weak, so a 1.2 ns integration keeps the noise near 0.35 mV", (450, -150)),
    fet("M4",  "nfet_01v8", "xp   xn   dp   VSS", LATCH,
        "latch NMOS: long L for matching", (200, -500)),
    fet("M5",  "nfet_01v8", "xn   xp   dn   VSS", LATCH, "matched to M4", (700, -500)),
    fet("M6",  "pfet_01v8", "xp   xn   VDD  VDD", LATCH,
        "latch PMOS: long L for matching", (200, -700)),
    fet("M7",  "pfet_01v8", "xn   xp   VDD  VDD", LATCH, "matched to M6", (700, -700)),
    fet("M8",  "pfet_01v8", "xp   CLK  VDD  VDD", PRECHARGE,
        "precharge: minimum, 500 ns to reset", (200, -900)),
    fet("M9",  "pfet_01v8", "xn   CLK  VDD  VDD", PRECHARGE,
        "precharge: minimum, 500 ns to reset", (700, -900)),
    fet("M10", "pfet_01v8", "dp   CLK  VDD  VDD", PRECHARGE,
        "clears the pair drains, no memory", (1100, -900)),
    fet("M11", "pfet_01v8", "dn   CLK  VDD  VDD", PRECHARGE,
        "clears the pair drains, no memory", (1100, -700)),

    fet("M12", "pfet_01v8", "xpb  xp   VDD  VDD", INVERTER_P,
        "buffer: small load on xp, state-independent", (1200, -300)),
    fet("M13", "nfet_01v8", "xpb  xp   VSS  VSS", INVERTER_N,
        "buffer: small load on xp, state-independent", (1200, -150)),
    fet("M14", "pfet_01v8", "xpd  xpb  VDD  VDD", INVERTER_P, "buffer: minimum", (1450, -300)),
    fet("M15", "nfet_01v8", "xpd  xpb  VSS  VSS", INVERTER_N, "buffer: minimum", (1450, -150)),
    fet("M16", "pfet_01v8", "xnb  xn   VDD  VDD", INVERTER_P, "matched to M12", (1200, 100)),
    fet("M17", "nfet_01v8", "xnb  xn   VSS  VSS", INVERTER_N, "matched to M13", (1200, 250)),
    fet("M18", "pfet_01v8", "xnd  xnb  VDD  VDD", INVERTER_P, "matched to M14", (1450, 100)),
    fet("M19", "nfet_01v8", "xnd  xnb  VSS  VSS", INVERTER_N, "matched to M15", (1450, 250)),

    fet("M20", "pfet_01v8", "OUT  xpd  VDD  VDD", NAND, "NAND: minimum", (1800, -900)),
    fet("M21", "pfet_01v8", "OUT  outb VDD  VDD", NAND, "NAND: minimum", (1800, -700)),
    fet("M22", "nfet_01v8", "OUT  xpd  stp  VSS", NAND, "NAND: minimum", (1800, -500)),
    fet("M23", "nfet_01v8", "stp  outb VSS  VSS", NAND, "NAND: minimum", (1800, -300)),
    fet("M24", "pfet_01v8", "outb xnd  VDD  VDD", NAND, "matched to M20", (2300, -900)),
    fet("M25", "pfet_01v8", "outb OUT  VDD  VDD", NAND, "matched to M21", (2300, -700)),
    fet("M26", "nfet_01v8", "outb xnd  stn  VSS", NAND, "matched to M22", (2300, -500)),
    fet("M27", "nfet_01v8", "stn  OUT  VSS  VSS", NAND, "matched to M23", (2300, -300)),
]


# ---------------------------------------------------------------- writer

def columns(devices, x=400, y=-200, rows=8, pitch_x=600, pitch_y=160):
    return [device._replace(at=(x + pitch_x * (index // rows), y + pitch_y * (index % rows)))
            for index, device in enumerate(devices)]


def banner(file_name, description, width):
    rule = "=" * width
    return f"{rule}\n{file_name}  --  {description}\n{rule}"


def draw(sheet, devices, reason_size):
    for device in devices:
        x, y = device.at
        if device.kind == "fet":
            sheet.fet(device.model, x, y, device.name, *device.size, *device.nets)
        elif device.kind == "res":
            plus, minus, bulk = device.nets
            sheet.component(f"sky130_fd_pr/{device.model}.sym", x, y,
                            f"name={device.name} L={device.size} model={device.model} "
                            f"spiceprefix=X mult=1")
            sheet.label(x, y - 30, plus, right=True)
            sheet.label(x, y + 30, minus, right=True)
            sheet.label(x - 20, y, bulk)
        else:
            top, bottom = device.nets
            sheet.capacitor(x, y, device.name, top, bottom, device.size, right=True)
        sheet.text(x + 60, y - 20, device.reason, reason_size)


def sheet_of(file_name, description, ports, devices, *, banner_at, banner_width, banner_size,
             pins_at, pin_pitch, reason_size, sections=()):
    x, y = banner_at
    sheet = Sheet()
    sheet.generated(SCRIPT, x, y - 60)
    sheet.text(x, y, banner(file_name, description, banner_width), banner_size)
    pins(sheet, ports, *pins_at, pin_pitch)
    for section_x, section_y, title in sections:
        sheet.text(section_x, section_y, title, 0.4)
    draw(sheet, devices, reason_size)
    return sheet.render()


def outputs():
    amplifier = dict(banner_at=(0, -400), banner_width=60, banner_size=0.35,
                     pins_at=(0, -300), pin_pitch=30, reason_size=0.2)
    comparator = dict(banner_at=(-100, -1160), banner_width=77, banner_size=0.4,
                      pins_at=(-100, -1000), pin_pitch=40, reason_size=0.25,
                      sections=COMPARATOR_SECTIONS)
    return {
        "cells/arccap_opamp.sch": sheet_of(
            "arccap_opamp.sch", "two-stage Miller op-amp, switched Miller cap",
            OPAMP_PORTS, columns(OPAMP), **amplifier),
        "cells/arccap_bias.sch": sheet_of(
            "arccap_bias.sch", "wide-swing NMOS cascode bias mirror",
            BIAS_PORTS, columns(BIAS), **amplifier),
        "cells/arccap_comparator.sch": sheet_of(
            "arccap_comparator.sch", "StrongARM latch with NAND set-reset latch",
            COMPARATOR_PORTS, COMPARATOR, **comparator),
    }


if __name__ == "__main__":
    sys.exit(generated.main(outputs, "Write the leaf cell schematics."))
