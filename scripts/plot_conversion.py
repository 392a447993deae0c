#!/usr/bin/env python3
# =============================================================================
# plot_conversion.py  --  waveform plot of one typical conversion
# =============================================================================

import sys

import numpy as np

import typical_conversion as typical

LABELS = ["SENSE", "RES", "TOP", "VREF", "CMPCLK", "SMP"]


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = typical.ROOT / "build" / "plot"
    leaves = [typical.ROOT / "build" / "xschem" / f"{leaf}.spice" for leaf in typical.LEAVES]
    leaves.append(typical.ROOT / typical.DRAWN)
    try:
        typical.simulator_init(typical.ROOT / "build" / "typical" / "spice")
        typical.convert_run.prepare(folder, typical.header(), leaves, 250)
        typical.convert_run.simulate(folder)
    except typical.convert_run.ConversionError as error:
        print(f"plot_conversion: {error}", file=sys.stderr)
        return 1

    data = np.loadtxt(folder / "waves.txt")
    time_us = data[:, 0] * 1e6
    waves = {label: data[:, 2 * k + 1] for k, label in enumerate(LABELS)}

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    for label in ("RES", "TOP", "SENSE", "VREF"):
        upper.plot(time_us, waves[label], linewidth=0.9, label=label)
    upper.set_ylabel("V")
    upper.set_ylim(-0.1, 1.9)
    upper.legend(loc="upper right", ncol=4, fontsize=8)
    upper.set_title("250 fF conversion at tt, residue amplifier extracted (benches/convert_one.sp)", fontsize=9)
    lower.plot(time_us, waves["CMPCLK"], linewidth=0.8, label="CMPCLK")
    lower.plot(time_us, waves["SMP"] * 0.5, linewidth=0.8, label="SMP / 2")
    lower.set_xlabel("time (us)")
    lower.legend(loc="upper right", ncol=2, fontsize=8)
    figure.tight_layout()
    target = typical.ROOT / "doc" / "conversion_250ff.png"
    figure.savefig(target, dpi=110)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
