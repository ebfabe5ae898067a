#!/usr/bin/env python3
"""Compression, intermodulation and npn stress, static macro with the LO on."""

import argparse
import json
import math
import os
import re
import sys

import numpy as np

from benches import npn_stress, spice, tones

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK_SECONDS = 1800
LOS = (2.9e9, 9.1e9)
ONE_TONE = 500e6
TWO_TONES = (400e6, 500e6)
PRODUCTS = (300e6, 600e6)
IF_PERIOD = 2e-9
FULL_PERIOD = 10e-9
STRESS_UP_TO_DBM = -22.0

# sweeps, each a one-tone window and a list of steps (tones, dBm a tone, settle s)
# The first step also covers the output's dc drift after the LO starts, and its window gives the
# small-signal gain. A two-tone window is 10 ns, whole periods of every tone and product. Two tones
# peak 6 dB over one of the same power, so the pairs stay under the stress window's -22 dBm.
SWEEPS = {
    "ci": {
        "window": FULL_PERIOD,
        "steps": [(1, -40, 10e-9), (2, -30, 6e-9)] + [(1, power, 4e-9) for power in (-24, -22, -20, -18, -16)],
    },
    "fine": {
        "window": FULL_PERIOD,
        "steps": [(1, -40, 15e-9), (2, -36, 6e-9), (2, -33, 6e-9), (2, -30, 6e-9)]
        + [(1, power, 4e-9) for power in (-34, -30, -27, -25, -24, -23, -22, -21, -20, -19, -18, -16, -14)],
    },
    "long": {
        "window": FULL_PERIOD,
        "steps": [(1, -40, 40e-9), (2, -30, 16e-9)] + [(1, power, 16e-9) for power in (-28, -24, -22, -20, -18, -16)],
    },
}

# node records, each a file of its own
RECORDS = {"out": "v(outp,outn)", "if": "v(xrx.ifp,xrx.ifn)", "lna": "v(xrx.lnaout)",
           "rfpair": "v(xrx.xmixi.emp,xrx.xmixi.emn)"}

DECK = """\
* Compression and intermodulation at one LO, static macro
.include {header}
.include {netlist}
.param f_lo={lo:g} lo_amp=0.6

.include {root}/benches/rx_static.inc
.include {root}/benches/lo_running.inc

* RF steps, each source the change of one tone's open-circuit amplitude from its start
* Every start is a whole period of its tone, because a delayed sine holds sin(phase) until it starts.
{sources}
rrfsrc rf_src rfin 50

* Tighten reltol, because at the default the products of a -30 dBm pair moved by 2 dB from
* one 10 ns window to the next in steady state; at 1e-4 they hold within 0.5 dB.
.option reltol=1e-4

.control
save {saves}
tran 2p {t_stop:.9e} 0 {step:.6g}
rusage traniter tranpoints

* collector-emitter voltage of every npn up to the end of the last step at {stress:g} dBm
{stress_lines}

* records for the post script
{records}
.endc
.end
"""


class LinearityError(Exception):
    pass


def amplitude(dbm):
    """Incident wave amplitude in V into 50 ohm."""
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def tag(lo):
    return f"lo{lo / 1e6:.0f}"


def next_whole_period(time, period):
    """The first whole multiple of a period at or after a time."""
    return math.ceil(time / period - 1e-6) * period


def plan(sweep, lo):
    """Step times and source lines of one LO.

    Returns the steps, each a dict of tones, power, start, window start and end, and the sources.
    """
    if sweep not in SWEEPS:
        raise LinearityError(f"no sweep named {sweep}")
    window = SWEEPS[sweep]["window"]
    steps = []
    start = 0.0
    for count, power, settle in SWEEPS[sweep]["steps"]:
        offsets = (ONE_TONE,) if count == 1 else TWO_TONES
        own_window = window if count == 1 else FULL_PERIOD
        # start every step on a common period of its tones and of the step before
        pair = count == 2 or (steps and len(steps[-1]["tones"]) == 2)
        start = next_whole_period(start, FULL_PERIOD if pair else 1 / (lo + ONE_TONE))
        # the step before holds until this one starts
        if steps:
            steps[-1]["window_from"] += start - steps[-1]["end"]
            steps[-1]["end"] = start
        end = start + settle + own_window
        steps.append({"tones": offsets, "power": float(power), "start": start,
                      "window_from": end - own_window, "end": end})
        start = end

    lines = []
    node = "0"
    previous = {}
    index = 0
    for step in steps:
        wanted = {offset: amplitude(step["power"]) * 2 for offset in step["tones"]}
        for offset in sorted(set(previous) | set(wanted)):
            change = wanted.get(offset, 0.0) - previous.get(offset, 0.0)
            if abs(change) < 1e-12:
                continue
            index += 1
            after = f"rf{index}"
            lines.append(f"vrf{index} {after} {node} sin(0 {change:.6e} {lo + offset:.6g} {step['start']:.12e} 0 0)")
            node = after
        previous = wanted
    lines[-1] = lines[-1].replace(f"vrf{index} rf{index} ", f"vrf{index} rf_src ", 1)
    return steps, "\n".join(lines)


def stress_end(steps):
    """End of the last step whose peak is no more than one tone at STRESS_UP_TO_DBM."""
    end = None
    for step in steps:
        peak = step["power"] + 20 * math.log10(len(step["tones"]))
        if peak > STRESS_UP_TO_DBM + 1e-9:
            break
        end = step["end"]
    if end is None:
        raise LinearityError(f"no step at or below {STRESS_UP_TO_DBM:g} dBm")
    return end


def deck(sweep, lo, header, netlist):
    steps, sources = plan(sweep, lo)
    until = stress_end(steps)
    records = [f"wrdata linearity_{key}_{tag(lo)}.txt {vector}" for key, vector in RECORDS.items()]
    nodes = set(npn_stress.nodes())
    for expression in RECORDS.values():
        nodes.update(re.findall(r"v\([^)]*\)", expression))
    saves = " ".join(sorted(nodes))
    # step limit off a whole fraction of the LO period, as in the conversion deck
    # A coarser 1/(12.37 (f_LO + 500 MHz)) saved nothing, because reltol sets the step here.
    step = 1 / (16.37 * (lo + 1e9))
    text = DECK.format(header=header, netlist=netlist, root=ROOT, lo=lo, sources=sources, saves=saves,
                       t_stop=steps[-1]["end"] + 50e-12, step=step, stress=STRESS_UP_TO_DBM,
                       stress_lines=npn_stress.control_lines(until), records="\n".join(records))
    return steps, text


def phasors(time, value, frequencies, window_end, window):
    """Complex amplitudes over the window that ends at window_end, through the multitone correlation."""
    if time[-1] < window_end - 1e-13:
        raise LinearityError(f"record ends at {time[-1]:.4e} s, before the window end {window_end:.4e} s")

    # end the record exactly at the window's end, where the correlation takes its last period
    last = np.searchsorted(time, window_end, side="left")
    end_value = np.interp(window_end, time, value)
    time = np.append(time[:last], window_end)
    value = np.append(value[:last], end_value)
    try:
        return tones.tone_phasors(time, value, frequencies, window)
    except tones.MeasureError as error:
        raise LinearityError(str(error)) from None


def step_figures(time, value, steps, lo):
    """Gain of every one-tone step and fundamental and IM3 levels of every two-tone step, in dB."""
    rows = []
    for step in steps:
        window = step["end"] - step["window_from"]
        incident = amplitude(step["power"])
        if len(step["tones"]) == 1:
            found = phasors(time, value, [ONE_TONE], step["end"], window)
            rows.append({"tones": 1, "power": step["power"], "gain": 20 * math.log10(abs(found[0]) / incident)})
        else:
            found = phasors(time, value, list(TWO_TONES) + list(PRODUCTS), step["end"], window)
            levels = 20 * np.log10(np.abs(found) / incident)
            rows.append({"tones": 2, "power": step["power"], "fundamental": levels[:2].tolist(),
                         "product": levels[2:].tolist()})
    return rows


def compression_point(powers, gains, drop=1.0):
    """Input power where the gain has fallen by drop from the first step's.

    The loss is interpolated against input power in mW, in which a third-order term makes it a
    straight line, so a wide gap between the small-signal step and the next one still reads close.
    A loss that grows faster than that reads low, never high.
    """
    if len(powers) < 2 or len(powers) != len(gains):
        raise LinearityError("compression needs at least two one-tone steps")
    order = np.argsort(powers)
    powers = np.asarray(powers, dtype=float)[order]
    gains = np.asarray(gains, dtype=float)[order]
    loss = gains[0] - gains
    linear = 10 ** (powers / 10)
    for index in range(1, len(powers)):
        if loss[index] >= drop:
            below, above = loss[index - 1], loss[index]
            at = linear[index - 1] + (drop - below) / (above - below) * (linear[index] - linear[index - 1])
            return float(10 * np.log10(at))
    raise LinearityError(f"gain fell by {loss.max():.2f} dB at most, short of {drop:g} dB by {powers[-1]:g} dBm")


def intercept(row, small_gain):
    """Input intercept of one two-tone step, the lower of its two products.

    The fundamental is extrapolated at the small-signal gain and each product at 3 dB a dB, so a
    fundamental already compressed at the two-tone step does not pull the intercept down.
    """
    return float(row["power"] + (small_gain - max(row["product"])) / 2)


def read_stress(log):
    """Peak collector-emitter voltage and its time in ns of every npn, from a log."""
    try:
        return {name: (volts, seconds * 1e9) for name, (volts, seconds) in npn_stress.peaks(log).items()}
    except npn_stress.StressError as error:
        raise LinearityError(str(error)) from None


def summarise(results):
    """Figures over every LO: the lower compression point and intercept, the highest npn voltage."""
    if not results:
        raise LinearityError("no LO ran")
    p1db = {lo: result["p1db"] for lo, result in results.items()}
    iip3 = {lo: result["iip3"] for lo, result in results.items()}
    worst = None
    for lo, result in results.items():
        for name, (value, at) in result["stress"].items():
            if worst is None or value > worst[0]:
                worst = (value, name, at, lo)
    low_p1db = min(p1db, key=p1db.get)
    low_iip3 = min(iip3, key=iip3.get)
    return {"p1db_min_dbm": p1db[low_p1db], "p1db_lo": low_p1db, "iip3_min_dbm": iip3[low_iip3],
            "iip3_lo": low_iip3, "vce_max_v": worst[0], "vce_device": worst[1], "vce_ns": worst[2],
            "vce_lo": worst[3]}


def measure_lo(folder, lo, steps, log):
    """Figures of one LO from its records and its log."""
    time, value = tones.read_wave(os.path.join(folder, f"linearity_out_{tag(lo)}.txt"))
    rows = step_figures(time, value, steps, lo)
    one = [row for row in rows if row["tones"] == 1]
    two = [row for row in rows if row["tones"] == 2]
    if not two:
        raise LinearityError("no two-tone step")
    p1db = compression_point([row["power"] for row in one], [row["gain"] for row in one])
    # intercept from the smallest two-tone step, where the products still rise 3 dB a dB
    smallest = min(two, key=lambda row: row["power"])
    small_gain = min(one, key=lambda row: row["power"])["gain"]
    result = {"rows": rows, "p1db": p1db, "small_gain": small_gain, "iip3": intercept(smallest, small_gain),
              "stress": read_stress(log)}

    # stage gains at every one-tone step, to show which stage compresses
    stages = {}
    for key, tone in (("lna", lo + ONE_TONE), ("rfpair", lo + ONE_TONE), ("if", ONE_TONE), ("out", ONE_TONE)):
        path = os.path.join(folder, f"linearity_{key}_{tag(lo)}.txt")
        node_time, node_value = tones.read_wave(path)
        levels = []
        for step in steps:
            if len(step["tones"]) != 1 or step["end"] - step["window_from"] < FULL_PERIOD - 1e-13:
                continue
            found = phasors(node_time, node_value, [tone], step["end"], FULL_PERIOD)
            levels.append((step["power"], float(abs(found[0]))))
        stages[key] = levels
    result["stages"] = stages
    return result


def run_lo(folder, sweep, lo):
    header = os.environ.get("SIGNOFF_HEADER", "")
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    if not header or not netlist:
        raise LinearityError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    steps, text = deck(sweep, lo, header, netlist)
    name = f"linearity_{tag(lo)}"
    print(f"LO {lo:g} Hz: {len(steps)} steps, {steps[-1]['end'] * 1e9:.1f} ns, transient started", flush=True)
    try:
        log = spice.run(folder, name, text, DECK_SECONDS).log
    except spice.SpiceError as error:
        raise LinearityError(str(error)) from None
    return measure_lo(folder, lo, steps, log)


def report_lo(lo, result):
    for row in result["rows"]:
        if row["tones"] == 1:
            print(f"LO {lo:g} Hz: one tone {row['power']:g} dBm, gain {row['gain']:.3f} dB")
        else:
            print(f"LO {lo:g} Hz: two tones {row['power']:g} dBm each, fundamentals "
                  f"{row['fundamental'][0]:.2f} {row['fundamental'][1]:.2f} dB, products "
                  f"{row['product'][0]:.2f} {row['product'][1]:.2f} dB, IIP3 {intercept(row, result['small_gain']):.2f} dBm")
    for key, levels in result["stages"].items():
        text = " ".join(f"{power:g}:{level * 1e3:.2f}" for power, level in levels)
        print(f"LO {lo:g} Hz: {key} mV peak at dBm [{text}]")
    print(f"LO {lo:g} Hz: P1dB {result['p1db']:.2f} dBm, IIP3 {result['iip3']:.2f} dBm")
    for name, (value, at) in result["stress"].items():
        print(f"LO {lo:g} Hz: npn {name}: {value:.4f} V at {at:.3f} ns")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", default="ci", choices=sorted(SWEEPS), help="step list")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    results = {}
    try:
        for lo in LOS:
            results[lo] = run_lo(folder, args.sweep, lo)
            report_lo(lo, results[lo])
        figures = summarise(results)
    except (LinearityError, tones.MeasureError, OSError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    # curves for the datasheet plot
    with open(os.path.join(folder, "linearity.json"), "w") as handle:
        json.dump({f"{lo:g}": {"rows": result["rows"], "p1db": result["p1db"], "iip3": result["iip3"]}
                   for lo, result in results.items()}, handle, indent=1)

    print(f"highest npn VCE: {figures['vce_device']} at {figures['vce_ns']:.3f} ns, f_lo {figures['vce_lo']:g}")
    print(f"p1db_min_dbm = {figures['p1db_min_dbm']:.4g}")
    print(f"iip3_min_dbm = {figures['iip3_min_dbm']:.4g}")
    print(f"vce_max_v = {figures['vce_max_v']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
