#!/usr/bin/env python3
"""Model plot: conversion gain against the transistors, and the Debye case."""

import argparse
import os
import sys

import numpy as np

from model import debye

GAIN_COLUMNS = ("lo_hz", "if_hz", "model_db", "transistor_db")
DEBYE_COLUMNS = ("rf_hz", "true_re", "true_im", "recovered_re", "recovered_im")


class PlotError(Exception):
    pass


def read_table(path, columns):
    """Columns of a table that the model bench wrote, checked against its header line."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().lstrip("#").split()
    if tuple(header) != columns:
        raise PlotError(f"{path}: header {' '.join(header) or '(none)'}, expected {' '.join(columns)}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(columns):
        raise PlotError(f"{path}: expected {len(columns)} columns and at least two rows, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: a value is not finite")
    return {name: data[:, index] for index, name in enumerate(columns)}


def plot(run, png, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    gain = read_table(os.path.join(run, "model_gain.txt"), GAIN_COLUMNS)
    case = read_table(os.path.join(run, "model_debye.txt"), DEBYE_COLUMNS)
    true = case["true_re"] + 1j * case["true_im"]
    recovered = case["recovered_re"] + 1j * case["recovered_im"]
    figure, (left, middle, right) = plt.subplots(1, 3, figsize=(12, 3.6))

    # model against the transistor conversion
    for lo in np.unique(gain["lo_hz"]):
        rows = gain["lo_hz"] == lo
        line, = left.plot(gain["if_hz"][rows] / 1e6, gain["model_db"][rows], label=f"model, LO {lo / 1e9:g} GHz")
        left.plot(gain["if_hz"][rows] / 1e6, gain["transistor_db"][rows], "o", color=line.get_color(),
                  label=f"transistors, LO {lo / 1e9:g} GHz")
    left.set_xlabel("IF (MHz)")
    left.set_ylabel("conversion gain (dB)")
    left.set_title(f"Model and transistors, {corner}")
    left.legend(fontsize=7)

    # liquid
    water = debye.WATER_25C
    band = np.linspace(3e9, 10e9, 141)
    eps = debye.permittivity(band, water["eps_static"], water["eps_inf"], water["tau"])
    middle.plot(band / 1e9, eps.real, label="real part")
    middle.plot(band / 1e9, -eps.imag, label="loss, minus imaginary part")
    middle.set_xlabel("frequency (GHz)")
    middle.set_ylabel("relative permittivity")
    middle.set_title("Water at 25 C, single-pole Debye")
    middle.legend(fontsize=7)

    # sensor response, true and recovered at the tones
    response = debye.sensor_response(band, water["eps_static"], water["eps_inf"], water["tau"])
    right.plot(band / 1e9, 20 * np.log10(np.abs(response)), color="C0", label="true, dB")
    right.plot(case["rf_hz"] / 1e9, 20 * np.log10(np.abs(recovered)), "o", color="C0", fillstyle="none",
               label="recovered, dB")
    phase = right.twinx()
    phase.plot(band / 1e9, np.degrees(np.angle(response)), color="C1")
    phase.plot(case["rf_hz"] / 1e9, np.degrees(np.angle(recovered)), "x", color="C1")
    phase.set_ylabel("phase (deg)", color="C1")
    right.set_xlabel("frequency (GHz)")
    right.set_ylabel("1 mm sample transmission (dB)", color="C0")
    right.set_title("Debye case, corrected by the model")
    right.legend(fontsize=7, loc="lower left")

    figure.tight_layout()
    figure.savefig(png, dpi=90)
    plt.close(figure)
    return debye.errors(recovered, true)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of one model bench run (build/model/spec/model/CORNER)")
    parser.add_argument("folder", help="folder for the picture")
    parser.add_argument("--corner", default="typ")
    args = parser.parse_args(argv)

    png = os.path.join(args.folder, f"model_{args.corner}.png")
    try:
        error_db, error_deg = plot(args.run, png, args.corner)
    except PlotError as error:
        print(f"plot_model: {error}", file=sys.stderr)
        return 1
    print(f"plot_model: wrote {png}; Debye case errors {error_db:.3f} dB and {error_deg:.2f} deg")
    return 0


if __name__ == "__main__":
    sys.exit(main())
