#!/usr/bin/env python3
"""Time from enable until a tone's amplitude stays within 1 dB of its final value."""

import argparse
import math
import os
import sys

import numpy as np

from benches.tones import MeasureError, read_wave


def window_amplitudes(time, value, tone, window, step, resolution=1e-12):
    """Amplitude at the tone over sliding windows; returns window end times and amplitudes."""
    cycles = tone * window
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasureError(f"window {window:g} s is not a whole number of {tone:g} Hz periods")
    count = int(round(window / resolution))
    ends = np.arange(time[0] + window, time[-1] + 0.5 * step, step)
    if len(ends) < 4:
        raise MeasureError("record too short for the window")
    amplitudes = []
    for end in ends:
        grid = end - window + (np.arange(count) + 0.5) * window / count
        samples = np.interp(grid, time, value)
        amplitudes.append(abs(2.0 * np.mean(samples * np.exp(-2j * math.pi * tone * grid))))
    return ends, np.array(amplitudes)


def settle_time(ends, amplitudes, final_span, tolerance_db=1.0):
    """End of the last window outside the tolerance band around the mean of the final span."""
    final_mask = ends >= ends[-1] - final_span
    final = float(np.mean(amplitudes[final_mask]))
    if final <= 0:
        raise MeasureError("no tone at the end of the record")
    with np.errstate(divide="ignore"):
        error_db = np.abs(20.0 * np.log10(np.maximum(amplitudes, 1e-30) / final))
    outside = np.nonzero(error_db > tolerance_db)[0]
    if len(outside) == 0:
        return ends[0], final
    last = outside[-1]
    if ends[last] >= ends[-1] - final_span:
        raise MeasureError("amplitude still moves by more than the tolerance at the end of the record")
    return ends[last + 1], final


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata file, relative to SIGNOFF_DIR or the current folder")
    parser.add_argument("--tone", type=float, required=True, help="output tone frequency in Hz")
    parser.add_argument("--enable", type=float, required=True, help="time of the enable edge in s")
    parser.add_argument("--window", type=float, default=2e-9, help="window length in s")
    parser.add_argument("--step", type=float, default=0.5e-9, help="window step in s")
    parser.add_argument("--final", type=float, default=10e-9, help="span at the end taken as final, in s")
    args = parser.parse_args(argv)

    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.file)
    try:
        time, value = read_wave(path)
        ends, amplitudes = window_amplitudes(time, value, args.tone, args.window, args.step)
        settled, final = settle_time(ends, amplitudes, args.final)
    except MeasureError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    print(f"final amplitude {final * 1e3:.2f} mV, settled at {settled * 1e9:.2f} ns")
    print(f"gain_settle_ns = {(settled - args.enable) * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
