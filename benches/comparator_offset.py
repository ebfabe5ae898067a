#!/usr/bin/env python3
"""Comparator input-referred offset by a trip-point search."""

import argparse
import os
import re
import sys

from benches import spice, wake

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MACRO = os.path.join(ROOT, "ip", "mosprism_rx.spice")
DECK_SECONDS = 120

# input common mode at each corner
# Taken from the macro's outputs with the LO on at 2.9 GHz, averaged from 40 to 60 ns after EN,
# just ahead of the first compare cycle. The static operating point sits 115 mV lower at slow,
# because the quads' switching raises the mixer's common mode.
COMMON_MODE = {"typ": 0.908, "slow": 0.793, "fast": 1.197}

# search span and steps
# Ten halvings of plus or minus 16 mV leave a bracket of 31 uV, and the offset is its middle.
SPAN = 16e-3
STEPS = 10

# closing decisions, this far either side of the trip point, each against either held decision
# A latch whose previous decision moves the next trip point by more than this fails them.
CHECK = 1e-3

# compare cycle as the search runs it in the macro's harness
# CMP_EN rises t_logic after a clock edge and stays high for one 5 ns period, and the search takes
# DEC t_dec_lead ahead of the edge that ends it, so the decision is read there.
ENABLE_AT = 0.2e-9
CYCLE = 5e-9


def sample_time(harness):
    """When the search takes the decision, from the harness's timing of the search."""
    return (ENABLE_AT + CYCLE - wake.harness_delay(harness, "t_logic")
            - wake.harness_delay(harness, "t_dec_lead"))


SAMPLE_AT = sample_time(wake.harness())

INPUT = """\
* input from 50 ohm into the macro's output load and wires
vinp inp_src 0 {inp:.9g}
vinn inn_src 0 {inn:.9g}
rinp inp_src inp 50
rinn inn_src inn 50
rload inp inn 1k
cloadp inp 0 0.53p
cloadn inn 0 0.53p

* hold the previous decision in the output latch
.ic v(xcmp.q)={held}

"""

DECK = """\
* Comparator decision at one differential input
.include {header}
.include {netlist}
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}

* compare enable as the search's bridge drives it, 50 ps edges through 50 ohm
ven en_src 0 pwl(0 0 {enable:g} 0 {enable_end:g} {{vddd}})
ren en_src cmp_en 50

{ahead}
* comparator, clock and decision paths in the macro's order, with its wire estimates
xcmp inp inn cmpclk_hv dec_hv vdda 0 comparator
xbck cmpclk cmp_en vddd 0 sg13g2_buf_2
xlsu cmpclk cmpclk_hv vddd vdda 0 ls_up
xlsd dec_hv dec_n vddd 0 ls_down
xdeci dec dec_n vddd 0 sg13g2_inv_1
cwclk cmpclk_hv 0 15f
cwdec dec_hv 0 10f

""" + INPUT + """.control
save v(dec) v(cmp_en) v(vddd)
tran 20p {stop:g}
meas tran logic_rail find v(vddd) at={sample:g}
meas tran enabled_at when v(cmp_en)={{vddd/2}} rise=1
meas tran decision find v(dec) at={sample:g}
meas tran decided_at when v(dec)={{vddd/2}} cross=1
.endc
.end
"""

ALONE_DECK = """\
* Comparator decision at one differential input, the comparator alone
.include {header}
.include {netlist}
vdda vdda 0 {{vdd}}

* clock at the analog rail with the level shifter's edge
* ls_up in the macro deck rises 0.2 to 0.27 ns from 10 to 90% over the corners, about 0.3 ns
* after CMP_EN, so the ramp starts there and takes 0.3 ns from rail to rail.
vclk clk 0 pwl(0 0 {clock:g} 0 {clock_end:g} {{vdd}})

* comparator, its decision loaded by the gate of ls_down and the 10 fF wire estimate
xcmp inp inn clk dec vdda 0 comparator
cdec dec 0 20f

""" + INPUT + """.control
save v(dec) v(clk) v(vdda)
tran 20p {stop:g}
meas tran logic_rail find v(vdda) at={sample:g}
meas tran enabled_at when v(clk)={half_rail:g} rise=1
meas tran decision find v(dec) at={sample:g}
meas tran decided_at when v(dec)={half_rail:g} cross=1
.endc
.end
"""

# clock edge of the comparator alone, as ls_up gives it
CLOCK_DELAY = 0.3e-9
CLOCK_RAMP = 0.3e-9

MEASURE = re.compile(r"^(logic_rail|enabled_at|decision|decided_at)\s*=\s*(\S+)", re.MULTILINE)
FAILED = re.compile(r"^\s*meas\S*\s+tran\s+(\w+).*failed!", re.MULTILINE | re.IGNORECASE)

# DEC does not move when the decision equals the held one, so that delay alone may fail
MAY_FAIL = re.compile(r"^\s*(error: measure\s+decided_at\b|meas\S*\s+tran\s+decided_at\b.*failed!)",
                      re.IGNORECASE)


class OffsetError(Exception):
    pass


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise OffsetError(f"{name} is not set")
    return value


def rail(text):
    """The analog rail in volts, from the corner's setting."""
    try:
        value = float(text)
    except ValueError:
        raise OffsetError(f"SIGNOFF_VDD is {text!r}, not a number") from None
    if not 1.0 < value < 4.0:
        raise OffsetError(f"SIGNOFF_VDD of {value:g} V is no analog rail")
    return value


def common_mode(corner):
    if corner not in COMMON_MODE:
        raise OffsetError(f"no input common mode for corner {corner!r}")
    return COMMON_MODE[corner]


def deck(header, netlist, cm, differential, held, ahead="", alone=None):
    """One decision's deck; held is the latch's previous decision, 0 or 1.

    Alone, given the analog rail in volts, the comparator is clocked from a source with the
    level shifter's edge and its decision read at its own output, so the deck holds no other block.
    """
    common = dict(header=header, netlist=netlist, inp=cm + differential / 2.0, inn=cm - differential / 2.0,
                  held="{vdd}" if held else "0", stop=SAMPLE_AT + 0.1e-9, sample=SAMPLE_AT)
    if alone is not None:
        clock = ENABLE_AT + CLOCK_DELAY
        return ALONE_DECK.format(clock=clock, clock_end=clock + CLOCK_RAMP, half_rail=alone / 2.0, **common)
    return DECK.format(enable=ENABLE_AT, enable_end=ENABLE_AT + 50e-12, ahead=ahead, **common)


def macro_ahead(text, root=ROOT):
    """Every instance ahead of the comparator in the macro, each with its pins on ground.

    ngspice draws mismatch in the order that it expands the instances, so with these ahead of
    it the comparator draws what it draws in a macro deck of the same seed, such as a wake sample.
    """
    body = re.search(r"^\.subckt\s+mosprism_rx\b.*?$(.*?)^\.ends", text.replace("\n+", " "),
                     re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise OffsetError("no mosprism_rx subcircuit in the macro")
    lines = [f".include {root}/ip/lna.spice", "* instances ahead of the comparator, pins on ground"]
    for line in body.group(1).splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        plain = [word for word in words if "=" not in word]
        sizes = [word for word in words if "=" in word]
        if plain[-1].lower() == "comparator":
            return "\n".join(lines) + "\n"
        lines.append(" ".join([plain[0], *["0"] * (len(plain) - 2), plain[-1], *sizes]))
    raise OffsetError("no comparator instance in the macro")


def read_decision(log):
    """Decision (1, 0, or None while still undecided) and its delay after CMP_EN, from one log."""
    found = {}
    for name, text in MEASURE.findall(log):
        try:
            found[name] = float(text)
        except ValueError:
            raise OffsetError(f"{name} = {text} is not a number") from None
    failed = set(FAILED.findall(log))
    for name in ("logic_rail", "enabled_at", "decision"):
        if name not in found or name in failed:
            raise OffsetError(f"no {name} in the log")
    rail = found["logic_rail"]
    if rail <= 0:
        raise OffsetError(f"logic rail of {rail} V")
    level = found["decision"] / rail
    decision = 1 if level > 0.8 else 0 if level < 0.2 else None
    delay = None
    if "decided_at" in found and "decided_at" not in failed:
        delay = found["decided_at"] - found["enabled_at"]
    return decision, delay


class Comparator:
    """Decisions of the comparator in ngspice, one run each."""

    def __init__(self, folder, header, netlist, cm, name="cmp", ahead="", alone=None):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.cm = cm
        self.name = name
        self.ahead = ahead
        self.alone = alone
        self.runs = 0
        self.seconds = 0.0

    def __call__(self, differential, held=0):
        self.runs += 1
        name = f"{self.name}_{self.runs:02d}"
        text = deck(self.header, self.netlist, self.cm, differential, held, self.ahead, self.alone)
        try:
            result = spice.run(self.folder, name, text, DECK_SECONDS, allowed=MAY_FAIL)
        except spice.SpiceError as error:
            raise OffsetError(str(error)) from None
        self.seconds += result.seconds
        try:
            return read_decision(result.log)
        except OffsetError as error:
            raise OffsetError(f"{name}: {error}") from None


def trip_point(decide, span=SPAN, steps=STEPS, check=CHECK, report=print):
    """Signed input at which the decision turns from 0 to 1, and the slower closing decision's delay.

    decide(differential, held) returns the decision (1, 0 or None while undecided) and its delay.
    Each step starts with the latch holding the previous step's decision, as the search in the
    macro does. A trip point at the end of the span, or closing decisions that do not land on
    their sides, fail the search. The delay is taken where the output moves.
    """
    low, high = -span, span
    held = 0
    for step in range(steps):
        middle = (low + high) / 2.0
        decision, _ = decide(middle, held)
        report(f"step {step + 1}: {middle * 1e3:+.4f} mV, latch held at {held}, decision {decision}")
        if decision is None:
            low = high = middle
            break
        if decision:
            high = middle
        else:
            low = middle
        held = decision
    if low <= -span or high >= span:
        raise OffsetError(f"the trip point lies outside plus or minus {span * 1e3:g} mV")
    offset = (low + high) / 2.0

    # close on both sides against either held decision
    delays = []
    for side in (-1, 1):
        for held in (0, 1):
            decision, delay = decide(offset + side * check, held)
            report(f"check: {(offset + side * check) * 1e3:+.4f} mV, latch held at {held}, decision {decision}")
            if decision != (side > 0):
                raise OffsetError(f"{check * 1e3:g} mV {'above' if side > 0 else 'below'} the trip point of "
                                  f"{offset * 1e3:+.4f} mV the decision is {decision} with the latch held at {held}")
            if held != decision:
                if delay is None:
                    raise OffsetError(f"the decision at {(offset + side * check) * 1e3:+.4f} mV has no delay")
                delays.append(delay)
    return offset, max(delays)


def mismatch_header(text, seed):
    """A corner header turned into one mismatch sample of the given seed."""
    def section(match):
        name = match.group(2)
        return match.group(1) + (name if name.endswith("_mismatch") else name + "_mismatch")
    lines = []
    for line in text.splitlines():
        if re.match(r"\.lib\s", line, re.IGNORECASE) and re.search(r"corner(MOSlv|MOShv|RES|CAP|HBT)\.lib", line):
            line = re.sub(r"^(\.lib\s+\S+\s+)(\S+)", section, line, flags=re.IGNORECASE)
        elif re.match(r"\.option", line, re.IGNORECASE):
            line, count = re.subn(r"\bseed=\d+", f"seed={seed}", line)
            if not count:
                line += f" seed={seed}"
        lines.append(line)
    if not any("_mismatch" in line for line in lines):
        raise OffsetError("the header loads no corner libraries to draw mismatch from")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--macro-draws", action="store_true",
                        help="draw the comparator's mismatch as the macro does, for a wake sample's seed")
    parser.add_argument("--alone", action="store_true",
                        help="clock the comparator from a source and read its own output, with no other block")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    try:
        corner = environment("SIGNOFF_CORNER")
        ahead = ""
        if args.macro_draws:
            with open(MACRO) as handle:
                ahead = macro_ahead(handle.read())
        if args.alone and args.macro_draws:
            raise OffsetError("--alone and --macro-draws exclude each other")
        alone = rail(environment("SIGNOFF_VDD")) if args.alone else None
        comparator = Comparator(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                                common_mode(corner), ahead=ahead, alone=alone)
        seed = os.environ.get("SIGNOFF_SEED") or "none"
        print(f"comparator offset at {corner}, sample {seed}, common mode {comparator.cm:g} V"
              f"{', comparator alone' if args.alone else ''}", flush=True)
        offset, delay = trip_point(comparator, report=lambda line: print(line, flush=True))
    except OffsetError as error:
        print(f"comparator_offset: {error}", file=sys.stderr)
        return 1
    print(f"{comparator.runs} decisions in {comparator.seconds:.1f} CPU s", flush=True)
    print(f"offset_mv = {offset * 1e3:.6g}")
    start = "the clock's mid-rail" if args.alone else "CMP_EN"
    print(f"decision after {start}, slower of the closing decisions", flush=True)
    print(f"decision_ns = {delay * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
