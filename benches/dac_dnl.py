#!/usr/bin/env python3
"""Differential nonlinearity of the trim DAC from its 64 code currents."""

import argparse
import math
import os
import sys

CODES = 64


class MeasureError(Exception):
    pass


def read_codes(path):
    """Return ({code: current}, half current at mid code) from the deck's code file, in A."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if not lines or lines[0].strip() != "dac_codes":
        raise MeasureError(f"{path} does not start with the dac_codes header")
    currents, half = {}, None
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 3 or fields[0] not in ("code", "half"):
            raise MeasureError(f"line {number} of {path} is not 'code N CURRENT': {line!r}")
        try:
            code, current = int(fields[1]), float(fields[2])
        except ValueError:
            raise MeasureError(f"line {number} of {path} has no number: {line!r}")
        if not math.isfinite(current):
            raise MeasureError(f"line {number} of {path} reads {fields[2]}")
        if fields[0] == "half":
            half = current
            continue
        if code in currents:
            raise MeasureError(f"code {code} appears twice in {path}")
        currents[code] = current
    missing = sorted(set(range(CODES)) - set(currents))
    extra = sorted(set(currents) - set(range(CODES)))
    if missing or extra:
        raise MeasureError(f"codes missing {missing} or out of range {extra} in {path}")
    if half is None:
        raise MeasureError(f"no HALF reading in {path}")
    return currents, half


def nonlinearity(currents):
    """Return (DNL in LSB, upper code of the worst step, LSB in A)."""
    lsb = (currents[CODES - 1] - currents[0]) / (CODES - 1)
    if not lsb > 0:
        raise MeasureError(f"full-scale span of {lsb * (CODES - 1):.4g} A is not positive")
    worst, worst_code = -1.0, None
    for code in range(1, CODES):
        error = abs((currents[code] - currents[code - 1]) / lsb - 1.0)
        if error > worst:
            worst, worst_code = error, code
    return worst, worst_code, lsb


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="code file, relative to SIGNOFF_DIR or the current folder")
    args = parser.parse_args(argv)

    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.file)
    print(f"reading {path}")
    try:
        currents, half = read_codes(path)
        dnl, worst_code, lsb = nonlinearity(currents)
    except MeasureError as error:
        print(f"dac_dnl: {error}", file=sys.stderr)
        return 1

    # HALF adds one unit to IFN, so its step is negative in I(IFP) - I(IFN)
    half_step = (half - currents[CODES // 2]) / lsb
    print(f"span from code 0 to 63: {currents[0] * 1e6:.3f} to {currents[CODES - 1] * 1e6:.3f} uA")
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"dnl_worst_code = {worst_code}")
    print(f"lsb_ua = {lsb * 1e6:.4f}")
    print(f"half_step_lsb = {half_step:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
