#!/usr/bin/env python3
"""Multitone gain and group delay from ngspice wrdata files."""

import argparse
import glob
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_wave(path, minimum=16):
    """Read a two-column wrdata file (time, value)."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) < 2:
                raise MeasureError(f"{path}:{number}: expected time and value, got {line.strip()!r}")
            try:
                rows.append((float(fields[0]), float(fields[1])))
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    if len(rows) < minimum:
        raise MeasureError(f"{path}: only {len(rows)} samples")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time does not increase")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value is not finite")
    return data[:, 0], data[:, 1]


def tone_phasors(time, value, tones, period, step=1e-12):
    """Complex amplitude of each tone over the last whole period of the record."""
    end = time[-1]
    start = end - period
    if start < time[0] - 1e-15:
        raise MeasureError(f"record of {end - time[0]:.3e} s is shorter than the {period:.3e} s window")
    count = int(round(period / step))
    grid = start + (np.arange(count) + 0.5) * period / count
    samples = np.interp(grid, time, value)
    phasors = []
    for frequency in tones:
        cycles = frequency * period
        if abs(cycles - round(cycles)) > 1e-6:
            raise MeasureError(f"tone {frequency:g} Hz is not periodic in {period:g} s")
        phasors.append(2.0 * np.mean(samples * np.exp(-2j * math.pi * frequency * grid)))
    return np.array(phasors)


def gains_db(phasors, incident):
    return 20.0 * np.log10(np.abs(phasors) / incident)


def group_delays(phasors, tones, phases):
    """Group delay between adjacent tones, from the output phase less the drive phase."""
    response = np.unwrap(np.angle(phasors) - np.asarray(phases))
    omega = 2.0 * math.pi * np.asarray(tones)
    return -np.diff(response) / np.diff(omega)


def measure(files, tones, phases, incident, period):
    """Per file: gains in dB and group delays in s."""
    if len(phases) != len(tones):
        raise MeasureError(f"{len(tones)} tones but {len(phases)} phases")
    results = {}
    for path in files:
        time, value = read_wave(path)
        phasors = tone_phasors(time, value, tones, period)
        results[path] = (gains_db(phasors, incident), group_delays(phasors, tones, phases))
    return results


def summary(results):
    """Least gain, ripple over every tone and record, worst group-delay spread of one record."""
    if not results:
        raise MeasureError("no records")
    gains = np.concatenate([gain for gain, _ in results.values()])
    spreads = [float(np.max(delay) - np.min(delay)) for _, delay in results.values() if len(delay)]
    return {
        "gain_min_db": float(np.min(gains)),
        "gain_ripple_db": float(np.max(gains) - np.min(gains)),
        "gd_var_ps": max(spreads) * 1e12 if spreads else 0.0,
    }


def number_list(text):
    return [float(item) for item in text.split(",") if item]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pattern", help="wrdata files, a glob relative to SIGNOFF_DIR or the current folder")
    parser.add_argument("--tones", type=number_list, required=True, help="IF tone frequencies in Hz")
    parser.add_argument("--phases", type=number_list, help="drive phase of each tone in rad (default 0)")
    parser.add_argument("--incident", type=float, required=True, help="incident wave amplitude per tone in V")
    parser.add_argument("--period", type=float, required=True, help="window length in s, the last of each record")
    parser.add_argument("--figures", default="gain_min_db,gain_ripple_db,gd_var_ps",
                        help="figures to print, from gain_min_db, gain_ripple_db, gd_var_ps; "
                             "name=alias prints under another name")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    files = sorted(glob.glob(os.path.join(folder, args.pattern)))
    try:
        if not files:
            raise MeasureError(f"no file matches {args.pattern} in {folder}")
        phases = args.phases if args.phases is not None else [0.0] * len(args.tones)
        results = measure(files, args.tones, phases, args.incident, args.period)
        figures = summary(results)
    except MeasureError as error:
        print(f"tones: {error}", file=sys.stderr)
        return 1

    # report each record
    for path, (gain, delay) in results.items():
        name = os.path.basename(path)
        gain_text = " ".join(f"{g:.2f}" for g in gain)
        delay_text = " ".join(f"{d * 1e12:.1f}" for d in delay)
        print(f"{name}: gain dB [{gain_text}] group delay ps [{delay_text}]")

    # print the figures
    for item in args.figures.split(","):
        source, _, alias = item.partition("=")
        if source not in figures:
            print(f"tones: unknown figure {source}", file=sys.stderr)
            return 1
        print(f"{alias or source} = {figures[source]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
