#!/usr/bin/env python3
# =============================================================================
# plot_model.py  --  transfer and INL plots from model runs
# =============================================================================
"""Draws doc/model_transfer.png and doc/model_inl.png from the codes files
that the model bench leaves in a sign-off run folder (by default
build/signoff/arccap/spec/model), noise off, every sample of every corner.
"""

import pathlib
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import model_bench    # noqa: E402
import model_figures  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
CALIBRATION = 2 * model_bench.CALIBRATION_REPEATS


def runs(folder, corner):
    found = sorted(pathlib.Path(folder).glob(f"{corner}_sample_*/ramp_quiet.codes"),
                   key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not found:
        raise model_figures.FigureError(f"no model runs of corner {corner} in {folder}")
    return found


def corner_errors(folder, corner):
    """Sensor values and the calibrated error of every sample of a corner."""
    sensors, errors = None, []
    for path in runs(folder, corner):
        sensor, code, _ = model_figures.read_codes(path)
        errors.append(model_figures.calibrate(sensor[CALIBRATION:], code[CALIBRATION:],
                                              sensor[:CALIBRATION], code[:CALIBRATION]))
        if sensors is None:
            sensors = sensor[CALIBRATION:]
        elif len(sensor[CALIBRATION:]) != len(sensors):
            raise model_figures.FigureError(f"{path} holds another ramp than the first sample")
    return sensors, np.array(errors)


def main(argv):
    folder = pathlib.Path(argv[1]) if len(argv) > 1 else ROOT / "build/signoff/arccap/spec/model"
    output = ROOT / "doc"

    transfer, transfer_axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    inl, inl_axes = plt.subplots(len(CORNERS), 1, sharex=True, figsize=(5.0, 5.4), dpi=100)
    try:
        for axes, corner in zip(inl_axes, CORNERS):
            sensor, errors = corner_errors(folder, corner)
            first = model_figures.read_codes(runs(folder, corner)[0])
            transfer_axes.plot(first[0][CALIBRATION:], first[1][CALIBRATION:], color=COLOURS[corner],
                               linewidth=1.0, label=corner)
            axes.fill_between(sensor, errors.min(axis=0), errors.max(axis=0), color=COLOURS[corner],
                              alpha=0.35, linewidth=0, label=f"{corner}, {len(errors)} samples")
            axes.axhline(0.4, color="black", linewidth=0.6, linestyle="--")
            axes.axhline(-0.4, color="black", linewidth=0.6, linestyle="--")
            axes.set_ylim(-0.5, 0.5)
            axes.set_ylabel("error (fF)", fontsize=8)
            axes.grid(True, linewidth=0.3)
            axes.legend(fontsize=7, loc="lower right")
    except model_figures.FigureError as error:
        print(f"plot_model: {error}", file=sys.stderr)
        return 1

    transfer_axes.set_xlabel("sensor (fF)")
    transfer_axes.set_ylabel("code")
    transfer_axes.set_title("Model transfer, first sample of each corner", fontsize=9)
    transfer_axes.grid(True, linewidth=0.3)
    transfer_axes.legend(fontsize=8)
    transfer.tight_layout()
    transfer.savefig(output / "model_transfer.png")

    inl_axes[0].set_title("Calibrated error, noise off, least to greatest of the samples", fontsize=9)
    inl_axes[-1].set_xlabel("sensor (fF)")
    inl.tight_layout()
    inl.savefig(output / "model_inl.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
