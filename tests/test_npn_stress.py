"""Collector-emitter peaks of the macro's npn devices."""

import os
import re

import pytest

from benches import npn_stress

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def log_of(peaks):
    return "\n".join(f"npn {name}: {volts} V at {ns} ns" for name, (volts, ns) in peaks.items()) + "\n"


def every_device(volts=1.0, ns=10.0):
    return {name: (volts, ns) for name, _ in npn_stress.DEVICES}


def test_peaks_read_volts_and_time_in_seconds():
    peaks = every_device()
    peaks["buffer_n"] = (1.375, 62.5)
    found = npn_stress.peaks(log_of(peaks))
    assert found["buffer_n"] == (pytest.approx(1.375), pytest.approx(62.5e-9))
    assert len(found) == len(npn_stress.DEVICES)


def test_highest_takes_the_larger_peak_in_either_order():
    low = ("lna_q2", (1.20, 40.0))
    high = ("mixer_i_quad_3", (1.47, 46.6))
    for first, second in ((low, high), (high, low)):
        peaks = every_device(0.5)
        peaks.pop(first[0])
        peaks.pop(second[0])
        ordered = {first[0]: first[1], second[0]: second[1], **peaks}
        name, volts, seconds = npn_stress.highest(npn_stress.peaks(log_of(ordered)))
        assert (name, volts) == ("mixer_i_quad_3", pytest.approx(1.47))
        assert seconds == pytest.approx(46.6e-9)


def test_a_missing_device_or_a_garbled_peak_fails():
    peaks = every_device()
    text = log_of(peaks)
    with pytest.raises(npn_stress.StressError, match="no peak of lna_q3"):
        npn_stress.peaks(text.replace("npn lna_q3:", "npn lna_q3x:"))
    with pytest.raises(npn_stress.StressError, match="not a number"):
        npn_stress.peaks(text.replace("npn buffer_p: 1.0 V", "npn buffer_p: nan- V"))
    with pytest.raises(npn_stress.StressError):
        npn_stress.highest({})


def test_control_lines_echo_every_device_and_read_only_saved_nets():
    lines = npn_stress.control_lines()
    for name, _ in npn_stress.DEVICES:
        assert f"meas tran {name}_peak max {name}\n" in lines + "\n"
        assert f"echo npn {name}: $&{name}_peak V at $&{name}_ns ns" in lines
    for node in re.findall(r"v\([^)]+\)", lines):
        assert node in npn_stress.nodes()


def test_chain_deck_holds_the_same_devices():
    with open(os.path.join(ROOT, "benches", "chain.sp")) as handle:
        text = handle.read()
    for name, expression in npn_stress.DEVICES:
        assert re.search(rf"^\s*let {name} = {re.escape(expression)}$", text, re.MULTILINE), name
    listed = re.search(r"set npn_devices = \((.*?)\)", text, re.DOTALL).group(1)
    assert listed.replace("+", " ").split() == [name for name, _ in npn_stress.DEVICES]
