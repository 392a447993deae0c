#!/usr/bin/env python3
# =============================================================================
# convert_mismatch.py  --  calibrated errors of one converter under mismatch
# =============================================================================
"""Command bench: one mismatch draw, a set of conversions, one calibration.

The sensor values in fF are the arguments (0 40 250 480 500 by default), and
must hold 0 and 500, the calibration points.

Every conversion runs as its own ngspice process on the same netlist and
seed, so each process gets the same mismatch draw whatever its sensor value.
The bench fails when the op-amp offsets held on SENSE differ, because then
the draws differ and the calibration would mix converters. It runs at the
converter bench's tolerance, because the default one moves a calibration
code by up to two codes.
"""

import sys

import convert_run
import convert_set

SENSORS_FF = (0, 40, 250, 480, 500)


def convert(folder, sensor_ff):
    return convert_set.convert(folder, str(sensor_ff), sensor_ff)


def main(argv):
    try:
        sensors = [int(text) for text in argv[1:]] or list(SENSORS_FF)
    except ValueError:
        print(f"convert_mismatch: sensor values are whole fF: {argv[1:]}", file=sys.stderr)
        return 1
    return convert_set.bench("convert_mismatch", {str(sensor): sensor for sensor in sensors},
                             options=[convert_run.TOLERANCE])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
