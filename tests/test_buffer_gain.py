# Buffer gain deck on stand-in buffers

import math
import re
from pathlib import Path

import pytest

from benches import spice

DECK = Path(__file__).resolve().parents[1] / "benches" / "buffer_gain.sp"

# stand-in buffers: a differential gain, then an optional pole or zero in a 1 kohm section
FLAT = """
.subckt buffer INP INN OUTP OUTN IB VDD VSS
egain OUTP VSS INP INN {gain}
vn OUTN VSS 0
rib IB VSS 1k
.ends buffer
"""
POLE = """
.subckt buffer INP INN OUTP OUTN IB VDD VSS
egain a VSS INP INN 1
rpole a b 1k
cpole b VSS {1/(6.283185307*1e3*corner)}
eout OUTP VSS b VSS 1
vn OUTN VSS 0
rib IB VSS 1k
.ends buffer
"""
ZERO = """
.subckt buffer INP INN OUTP OUTN IB VDD VSS
egain a VSS INP INN 1
rzero a b 1k
lzero b VSS {1e3/(6.283185307*corner)}
eout OUTP VSS b VSS 1
vn OUTN VSS 0
rib IB VSS 1k
.ends buffer
"""


def run(tmp_path, stand_in, **parameters):
    """Run the deck on a stand-in buffer and return its printed figures."""
    lines = DECK.read_text().splitlines()
    values = {"vdd": 2.5, **parameters}
    params = [f".param {name}={value}" for name, value in values.items()]
    text = "\n".join(lines[:1] + params + [stand_in] + lines[1:]) + "\n"
    print(f"running ngspice on the deck in {tmp_path}")
    log = spice.run(str(tmp_path), "buffer_gain", text, 60).log
    figures = {}
    for name, number in re.findall(r"^(\w+) = (\S+)\s*$", log, re.M):
        figures[name] = float(number)
    return figures


def test_flat_gain_of_a_half(tmp_path):
    figures = run(tmp_path, FLAT, gain=0.5)
    assert figures["gain_min_db"] == pytest.approx(20 * math.log10(0.5), abs=0.01)


def test_flat_gain_of_two(tmp_path):
    figures = run(tmp_path, FLAT, gain=2)
    assert figures["gain_min_db"] == pytest.approx(20 * math.log10(2), abs=0.01)


def test_falling_gain_is_worst_at_the_top(tmp_path):
    figures = run(tmp_path, POLE, corner=500e6)
    expected = -10 * math.log10(1 + (900 / 500) ** 2)
    assert figures["gain_min_db"] == pytest.approx(expected, abs=0.01)
    assert figures["gain_min_mhz"] == pytest.approx(900)


def test_rising_gain_is_worst_at_the_bottom(tmp_path):
    figures = run(tmp_path, ZERO, corner=300e6)
    expected = 10 * math.log10((100 / 300) ** 2 / (1 + (100 / 300) ** 2))
    assert figures["gain_min_db"] == pytest.approx(expected, abs=0.01)
    assert figures["gain_min_mhz"] == pytest.approx(100)


def test_missing_buffer_fails_the_run(tmp_path):
    with pytest.raises(spice.SpiceError):
        run(tmp_path, "")
