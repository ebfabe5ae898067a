#!/usr/bin/env python3
"""Wake-up calibration, LO on and no RF."""

import argparse
import os
import re
import sys

from benches import npn_stress, spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "offset_search.sv")
CLOCK_PERIOD = 5e-9
DECK_SECONDS = 1500

# timing of the search, from EN half a clock period ahead of an edge
# Two edges synchronise EN, the wait holds mid code for SETTLE_CYCLES edges, the top bit is
# compared in the next cycle and each later bit takes two, so CAL_DONE rises on edge wait + 13.
DONE_EDGE = 13

# residual taken this long after CAL_DONE, once the last DAC step and HALF have settled
RESIDUAL_DELAY = 2e-9

# settings, each a step limit as a fraction of the LO period and the deck's start before EN
# Neither step is a whole fraction, because a grid locked to the LO aliases the quad's switching
# harmonics into its self-heating. The reference setting is the one every cheaper setting was
# compared against, and a cheaper one is used at slow and fast only where every sample of
# sign-off there ended on the same code and within 0.5 mV of it (make wake-compare). The coarse
# step has also stopped with "timestep too small" on the rail ramp at fast. A half that stops is
# run again at the next setting in a fresh ngspice, because a second run in the same session read
# a wrong residual, and the finest step is the last resort.
COARSE = {"divisor": 9.37, "trtol": 14, "t_en": 1e-9}
FINE = {"divisor": 12.37, "trtol": 7, "t_en": 1e-9}
REFERENCE = {"divisor": 12.37, "trtol": 7, "t_en": 5e-9}
FINEST = {"divisor": 16.37, "trtol": 7, "t_en": 5e-9}
STEPS = {
    "typ": {2.9e9: (COARSE, FINE, FINEST), 9.1e9: (COARSE, FINE, FINEST)},
    "slow": {2.9e9: (FINE, FINEST), 9.1e9: (REFERENCE, FINEST)},
    "fast": {2.9e9: (FINE, FINEST), 9.1e9: (FINE, FINEST)},
}
LOS = (2.9e9, 9.1e9)

# averaging window, in LO periods
# Every step limit puts 0.37 of a step more into each LO period, so the grid's phase against the
# LO comes round after 27 periods (27 x 0.37 = 9.99). A window of 2.5 ns at 2.9 GHz (7 periods)
# kept that pattern, about 1 mV from one window to the next at slow.
WINDOW_PERIODS = 27

DECK = """\
* Wake-up calibration at one LO, LO on and no RF
.include {header}
.include {netlist}
.param t_en={t_en:g} f_lo={lo:g} lo_amp=0.6
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
vrf rf_src 0 0
{harness}
.control
* Restore the default trtol, which XSPICE lowers to 1 because of the bridges.
set xtrtol={trtol}
save v(outp) v(outn) v(vddd) v(cal_done) v(cmp_en) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
save {stress_nodes}
tran 20p {t_stop:.6g} 0 {step:.6g}
rusage traniter tranpoints
let vout = v(outp) - v(outn)
let periods = {periods}/{lo:g}

* offset before trim, whole LO periods up to the first comparator edge
meas tran compare_at when v(cmp_en)=0.6 rise=1
let before_from = compare_at - periods
meas tran before avg vout from=$&before_from to=$&compare_at

* residual after the search, whole LO periods from shortly after CAL_DONE
meas tran done_at when v(cal_done)=0.6 rise=1
let residual_from = done_at + {delay:g}
let residual_to = residual_from + periods
meas tran residual avg vout from=$&residual_from to=$&residual_to

* final code, each bit against half the logic rail
meas tran logic_rail find v(vddd) at=$&residual_from
meas tran code0 find v(trim0) at=$&residual_from
meas tran code1 find v(trim1) at=$&residual_from
meas tran code2 find v(trim2) at=$&residual_from
meas tran code3 find v(trim3) at=$&residual_from
meas tran code4 find v(trim4) at=$&residual_from
meas tran code5 find v(trim5) at=$&residual_from

* collector-emitter voltage of every npn through the whole run
{stress_lines}
.endc
.end
"""

MEASURE = re.compile(r"^(before|residual|done_at|logic_rail|code[0-5])\s*=\s*(\S+)", re.MULTILINE)
MEASURES = ("before", "residual", "done_at", "logic_rail") + tuple(f"code{bit}" for bit in range(6))
SETTLE_CYCLES = re.compile(r"localparam\s+int\s+SETTLE_CYCLES\s*=\s*(\d+)\s*;")


class WakeError(Exception):
    pass


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise WakeError(f"{name} is not set")
    return value


def settle_cycles(text):
    """The search's settle wait in clock cycles, from its RTL."""
    found = SETTLE_CYCLES.findall(text)
    if len(found) != 1:
        raise WakeError("the RTL does not give exactly one SETTLE_CYCLES")
    return int(found[0])


def harness_delay(text, name):
    """A delay that the harness gives the co-simulated search in its .param lines, in seconds."""
    found = re.findall(rf"^\.param\b.*\b{name}=([0-9.]+)n\b", text, re.MULTILINE)
    if len(found) != 1:
        raise WakeError(f"the harness does not give exactly one {name}")
    return float(found[0]) * 1e-9


def done_after_enable(cycles, delay):
    """Expected time from EN to CAL_DONE, with EN half a clock period ahead of an edge."""
    return CLOCK_PERIOD / 2 + (cycles + DONE_EDGE - 1) * CLOCK_PERIOD + delay


def harness():
    """The macro's bench harness with the project's root filled in."""
    with open(os.path.join(ROOT, "benches", "rx_harness.inc")) as handle:
        return handle.read().replace("$ROOT", ROOT)


def deck(lo, setting, cycles):
    """One half's deck; it stops once the residual window after the expected CAL_DONE has passed."""
    text = harness()
    done = done_after_enable(cycles, harness_delay(text, "t_logic"))
    t_stop = setting["t_en"] + done + RESIDUAL_DELAY + WINDOW_PERIODS / lo + 0.1e-9
    return DECK.format(header=environment("SIGNOFF_HEADER"), netlist=environment("SIGNOFF_NETLIST"),
                       t_en=setting["t_en"], lo=lo, harness=text, trtol=setting["trtol"],
                       step=1.0 / (setting["divisor"] * lo), t_stop=t_stop, periods=WINDOW_PERIODS,
                       delay=RESIDUAL_DELAY, stress_nodes=" ".join(npn_stress.nodes()),
                       stress_lines=npn_stress.control_lines())


def read_measures(log):
    """Offset before trim, residual, calibration-done time and final code of one half, from its log."""
    found = {}
    for name, text in MEASURE.findall(log):
        try:
            found[name] = float(text)
        except ValueError:
            raise WakeError(f"{name} = {text} is not a number") from None
    missing = [name for name in MEASURES if name not in found]
    if missing:
        raise WakeError(f"no {', '.join(missing)} in the log")
    rail = found.pop("logic_rail")
    if rail <= 0:
        raise WakeError(f"logic rail of {rail} V")
    found["code"] = sum(1 << bit for bit in range(6) if found.pop(f"code{bit}") > 0.5 * rail)
    return found


def stop_note(stopped, lo, setting):
    """A line saying where a half stopped on its step.

    The line is in this bench's words, because signoff takes ngspice's own message in a
    command's output as a failed run, and this half's figures come from the run that follows.
    """
    at = f" at {stopped.at * 1e9:.2f} ns" if stopped.at is not None else ""
    return (f"LO {lo:g} Hz: the step of 1/({setting['divisor']:g} f_LO) stopped{at} "
            f"(see {os.path.basename(stopped.log_path)}), so this half runs again at the next setting")


def run_half(folder, lo, setting, cycles):
    """Run one half; return its measures, or None when the transient stopped on its step."""
    name = f"wake_lo{lo / 1e6:.0f}_{setting['divisor']:g}_en{setting['t_en'] * 1e9:g}"
    try:
        log = spice.run(folder, name, deck(lo, setting, cycles), DECK_SECONDS).log
    except spice.Stopped as stopped:
        print(stop_note(stopped, lo, setting), flush=True)
        return None
    except spice.SpiceError as error:
        raise WakeError(str(error)) from None
    try:
        half = read_measures(log)
        device, volts, seconds = npn_stress.highest(npn_stress.peaks(log))
    except (WakeError, npn_stress.StressError) as error:
        raise WakeError(f"{name}: {error}") from None
    half["done_at"] -= setting["t_en"]
    half["vce"] = (volts, device, seconds - setting["t_en"], lo)
    return half


def worst(halves):
    """Figures of the wake rows, the worst of the halves."""
    if not halves:
        raise WakeError("no half ran")
    return {
        "cal_done_ns": max(half["done_at"] * 1e9 for half in halves),
        "residual_offset_mv": max(abs(half["residual"]) * 1e3 for half in halves),
        "offset_before_trim_mv": max(abs(half["before"]) * 1e3 for half in halves),
        "vce_max_v": max(half["vce"][0] for half in halves),
    }


def stress_note(halves):
    """Where the highest collector-emitter voltage of the halves came."""
    volts, device, after_enable, lo = max(half["vce"] for half in halves)
    return f"highest npn VCE: {volts:.4g} V, {device} at {after_enable * 1e9:.2f} ns after EN, f_lo {lo:g}"


def steps_for(corner, reference):
    """The settings each LO half tries, in order; the reference setting where no cheaper one was compared."""
    if reference or corner not in STEPS:
        return {lo: (REFERENCE, FINEST) for lo in LOS}
    return STEPS[corner]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reference", action="store_true",
                        help="run the setting that the cheaper one was compared against")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    halves = []
    try:
        with open(RTL) as handle:
            cycles = settle_cycles(handle.read())
        steps = steps_for(os.environ.get("SIGNOFF_CORNER", ""), args.reference)
        for lo in LOS:
            print(f"LO {lo:g} Hz: started", flush=True)
            half = None
            for setting in steps[lo]:
                half = run_half(folder, lo, setting, cycles)
                if half is not None:
                    break
            if half is None:
                raise WakeError(f"LO {lo:g} Hz stopped at every step")
            print(f"LO {lo:g} Hz: code {half['code']}, before {half['before'] * 1e3:.4f} mV, residual "
                  f"{half['residual'] * 1e3:.4f} mV, done at {half['done_at'] * 1e9:.3f} ns, "
                  f"highest npn VCE {half['vce'][0]:.4g} V on {half['vce'][1]} "
                  f"(step 1/({setting['divisor']:g} f_LO), EN at {setting['t_en'] * 1e9:g} ns)", flush=True)
            halves.append(half)
        figures = worst(halves)
        print(stress_note(halves))
    except (WakeError, OSError) as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
