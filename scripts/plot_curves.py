#!/usr/bin/env python3
"""Datasheet curves: conversion gain, S11 and LNA noise figure at one corner."""

import argparse
import os
import shlex
import sys
import tomllib

import numpy as np

from benches import tones

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# LO values as conv.sp names its records
CONV_LOS = ("2.9e9", "6.0e9", "9.1e9")

GAIN_FIGURE = "conv.gain_min_db"
S11_FIGURE = "sparam.s11_max_db"
NF_FIGURE = "noise.nf_max_db"


class CurveError(Exception):
    pass


def read_curve(path):
    """Frequency and value columns of a wrdata file."""
    try:
        frequency, value = tones.read_wave(path, minimum=2)
    except tones.MeasureError as error:
        raise CurveError(str(error)) from None
    if np.any(np.diff(frequency) <= 0):
        raise CurveError(f"{path}: frequency does not increase")
    return frequency, value


def conv_gains(path, settings):
    """Gain in dB of each tone of one conv record, as conv's post script measures it."""
    try:
        gain, _ = tones.measure([path], settings["tones"], settings["phases"],
                                settings["incident"], settings["period"])[path]
    except tones.MeasureError as error:
        raise CurveError(str(error)) from None
    return gain


def load_config(path):
    """A configuration with its included files merged, lists appended."""
    if not os.path.isfile(path):
        raise CurveError(f"{path}: no such file")
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise CurveError(f"{path}: {error}") from None
    included = config.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, value in load_config(os.path.join(ROOT, name)).items():
            if isinstance(value, list):
                config[key] = config.get(key, []) + value
            else:
                config.setdefault(key, value)
    return config


def conv_settings(config):
    """Tones, phases, incident amplitude and window from the conv bench's post command."""
    benches = [bench for bench in config.get("bench", []) if bench.get("name") == "conv"]
    if len(benches) != 1 or "post" not in benches[0]:
        raise CurveError("configuration: no conv bench with a post command")
    words = shlex.split(benches[0]["post"])
    parser = argparse.ArgumentParser(prog="conv post", add_help=False, exit_on_error=False)
    parser.add_argument("--tones", type=tones.number_list)
    parser.add_argument("--phases", type=tones.number_list)
    parser.add_argument("--incident", type=float)
    parser.add_argument("--period", type=float)
    try:
        found, _ = parser.parse_known_args(words)
    except argparse.ArgumentError:
        raise CurveError(f"configuration: conv post command not understood: {benches[0]['post']}") from None
    if found.tones is None or found.incident is None or found.period is None:
        raise CurveError("configuration: conv post command lacks --tones, --incident or --period")
    phases = found.phases if found.phases is not None else [0.0] * len(found.tones)
    if len(phases) != len(found.tones):
        raise CurveError(f"configuration: {len(found.tones)} tones but {len(phases)} phases")
    return {"tones": found.tones, "phases": phases, "incident": found.incident, "period": found.period}


def limit(config, figure, bound, corner):
    """Tightest binding limit on a figure at the corner."""
    values = []
    for row in config.get("spec", []):
        if row.get("figure") != figure or row.get("stretch") or bound not in row:
            continue
        if "corners" in row and corner not in row["corners"]:
            continue
        values.append(float(row[bound]))
    if not values:
        raise CurveError(f"configuration: no {bound} row on {figure} at {corner}")
    return max(values) if bound == "min" else min(values)


def check_extracted(run, config):
    """Fail unless every drawn cell was simulated from its extracted layout."""
    if not os.path.isdir(run):
        raise CurveError(f"{run}: no such run folder")
    path = os.path.join(run, "cells.spice")
    if not os.path.isfile(path):
        raise CurveError(f"{path}: no such file")
    print(f"plot_curves: reading {path}")
    with open(path) as handle:
        text = handle.read()
    for cell in config.get("cell", []):
        if "layout" in cell and f"* {cell['name']}, extracted" not in text:
            raise CurveError(f"{path}: {cell['name']} is not extracted, the titles would be wrong")


def plot_gain(figure_path, curves, low, corner):
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.0, 3.8))
    for name, (frequency, gain) in curves.items():
        axis.plot(frequency / 1e6, gain, marker="o", markersize=4, label=f"LO {float(name) / 1e9:.1f} GHz")
    axis.axhline(low, color="black", linestyle="--", linewidth=1.0, label=f"minimum {low:g} dB")
    axis.set_xlim(0, 1000)
    lowest = min(float(np.min(gain)) for _, gain in curves.values())
    axis.set_ylim(bottom=min(low, lowest) - 1.0)
    axis.set_xlabel("IF (MHz), RF at LO + IF")
    axis.set_ylabel("conversion gain (dB)")
    axis.set_title(f"Conversion gain, {corner} corner, LNA and mixer extracted", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="center right")
    figure.tight_layout()
    figure.savefig(figure_path, dpi=90)
    plt.close(figure)


def plot_match_noise(figure_path, s11, nf, s11_high, nf_high, corner):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 1, figsize=(6.0, 5.0), sharex=True)
    panels = (
        (axes[0], s11, s11_high, "S11 (dB)"),
        (axes[1], nf, nf_high, "LNA noise figure (dB)"),
    )
    for axis, (frequency, value), high, label in panels:
        axis.plot(frequency / 1e9, value, label="simulated")
        axis.axhline(high, color="black", linestyle="--", linewidth=1.0, label=f"maximum {high:g} dB")
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=8, loc="best")
    axes[1].set_xlabel("RF frequency (GHz)")
    axes[1].set_xlim(3, 10)
    figure.suptitle(f"S11 and LNA noise figure, {corner} corner, LNA and mixer extracted", fontsize=10)
    figure.tight_layout()
    figure.savefig(figure_path, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="spec folder of a run (build/signoff/mosprism/spec), with sparam and noise")
    parser.add_argument("corner", help="corner name, such as typ")
    parser.add_argument("out", help="folder for the pictures")
    parser.add_argument("--conv-spec", help="spec folder of the conv run, if not the same")
    parser.add_argument("--config", default=os.path.join(ROOT, "signoff", "mosprism.toml"),
                        help="configuration with the conv bench and the limits")
    args = parser.parse_args(argv)

    sparam_run = os.path.join(args.spec, "sparam", args.corner)
    noise_run = os.path.join(args.spec, "noise", args.corner)
    conv_run = os.path.join(args.conv_spec or args.spec, "conv", args.corner)

    try:
        # read the configuration
        print(f"plot_curves: reading {args.config}")
        config = load_config(args.config)
        settings = conv_settings(config)
        gain_low = limit(config, GAIN_FIGURE, "min", args.corner)
        s11_high = limit(config, S11_FIGURE, "max", args.corner)
        nf_high = limit(config, NF_FIGURE, "max", args.corner)

        # confirm the runs used the drawn layouts
        for run in (conv_run, sparam_run, noise_run):
            check_extracted(run, config)

        # measure each conv record
        intermediate = np.asarray(settings["tones"])
        curves = {}
        for name in CONV_LOS:
            path = os.path.join(conv_run, f"conv_lo{name}.txt")
            print(f"plot_curves: reading {path}")
            curves[name] = (intermediate, conv_gains(path, settings))

        # read the small-signal curves
        s11_path = os.path.join(sparam_run, "s11.txt")
        print(f"plot_curves: reading {s11_path}")
        s11 = read_curve(s11_path)
        nf_path = os.path.join(noise_run, "nf.txt")
        print(f"plot_curves: reading {nf_path}")
        nf = read_curve(nf_path)
    except CurveError as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")

    # draw the pictures
    os.makedirs(args.out, exist_ok=True)
    gain_png = os.path.join(args.out, f"conversion_gain_{args.corner}.png")
    plot_gain(gain_png, curves, gain_low, args.corner)
    print(f"plot_curves: wrote {gain_png}")
    match_png = os.path.join(args.out, f"s11_nf_{args.corner}.png")
    plot_match_noise(match_png, s11, nf, s11_high, nf_high, args.corner)
    print(f"plot_curves: wrote {match_png}")

    # report the worst points
    worst = min(float(np.min(gain)) for _, gain in curves.values())
    print(f"plot_curves: least conversion gain {worst:.2f} dB, "
          f"greatest S11 {np.max(s11[1]):.2f} dB, greatest NF {np.max(nf[1]):.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
