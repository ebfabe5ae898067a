#!/usr/bin/env python3
"""Datasheet plot: conversion gain against input power at every corner run."""

import argparse
import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LOS = ("2.9e+09", "9.1e+09")
RESULT = "linearity.json"


class PlotError(Exception):
    pass


def find_results(folder):
    """Every linearity result under a folder, named by the run folder that holds it."""
    if not os.path.isdir(folder):
        raise PlotError(f"{folder}: no such folder")
    found = {}
    for root, _, names in os.walk(folder):
        if RESULT in names:
            found[os.path.relpath(root, folder)] = os.path.join(root, RESULT)
    if not found:
        raise PlotError(f"no {RESULT} under {folder}")
    return dict(sorted(found.items()))


def label(relative):
    """Corner of a run folder, with its supply where the run set one (slow_vdd_2.75)."""
    corner, _, vdd = os.path.basename(relative).partition("_vdd_")
    return f"{corner}, {vdd} V" if vdd else corner


def read_curves(path):
    """Input power and gain of every one-tone step, and the compression point, at each LO."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise PlotError(f"{path}: {error}") from None
    curves = {}
    for lo in LOS:
        if lo not in data:
            raise PlotError(f"{path}: no LO {lo}")
        try:
            rows = [row for row in data[lo]["rows"] if row["tones"] == 1]
            powers = [float(row["power"]) for row in rows]
            gains = [float(row["gain"]) for row in rows]
            p1db = float(data[lo]["p1db"])
        except (KeyError, TypeError, ValueError) as error:
            raise PlotError(f"{path}: LO {lo}: {error}") from None
        if len(powers) < 2:
            raise PlotError(f"{path}: LO {lo}: fewer than two steps")
        curves[lo] = (powers, gains, p1db)
    return curves


def plot(results, output):
    figure, axes = plt.subplots(1, len(LOS), figsize=(7.5, 3.0), sharey=True)
    for axis, lo in zip(axes, LOS):
        for name, curves in results.items():
            powers, gains, p1db = curves[lo]
            line, = axis.plot(powers, gains, marker=".", label=f"{name}, P1dB {p1db:.1f} dBm")
            axis.axvline(p1db, color=line.get_color(), linestyle=":", linewidth=0.8)
        axis.set_title(f"LO {float(lo) / 1e9:.1f} GHz, tone at LO + 500 MHz", fontsize=9)
        axis.set_xlabel("input power (dBm)")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=6)
    axes[0].set_ylabel("conversion gain (dB)")
    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    figure.savefig(output, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="folder of linearity runs")
    parser.add_argument("output", help="PNG to write")
    args = parser.parse_args(argv)
    try:
        results = {}
        for relative, path in find_results(args.folder).items():
            print(f"plot_linearity: reading {path}", flush=True)
            results[label(relative)] = read_curves(path)
        plot(results, args.output)
    except PlotError as error:
        print(f"plot_linearity: {error}", file=sys.stderr)
        return 1
    print(f"plot_linearity: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
