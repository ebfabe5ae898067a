"""LNA loop-gain bench on loops with a known answer."""

import cmath
import math
import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STAB = os.path.join(ROOT, "benches", "stab.sp")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
CROSSING = re.compile(r"^crossing at (\S+) Hz,? phase margin (\S+) deg,? source (\S+) ohm$", re.MULTILINE)

# one pole: 10 mS into 1 kohm and 1 pF, with 2 kohm and 0.5 pF on the far side of the break
ONE_POLE = """* one-pole loop in place of the LNA
rsource rfin 0 1e9
crfwire rfin 0 30f
gamp lnaout 0 feedback_in 0 10m
rnear lnaout 0 1k
cnear lnaout 0 1p
rfar feedback_in 0 2k
cfar feedback_in 0 0.5p

"""

# two poles, the second loaded through the source resistor: 54 deg of margin open, 94 deg at 50 ohm
TWO_POLE = """* two-pole loop whose far pole the source moves
gamp lnaout 0 base 0 10m
rnear lnaout 0 2k
cnear lnaout 0 0.2p
rfar feedback_in base 500
cbase base 0 0.3p
rsource base extra 1e9
cextra extra 0 2p

"""


def one_pole(frequency, source):
    resistance = 1e3 * 2e3 / 3e3
    return 10e-3 * resistance / (1 + 2j * math.pi * frequency * resistance * 1.5e-12)


def two_pole(frequency, source):
    s = 2j * math.pi * frequency
    base = 1 / (s * 0.3e-12 + 1 / (source + 1 / (s * 2e-12)))
    far = 500 + base
    near = 1 / (1 / 2e3 + s * 0.2e-12 + 1 / far)
    return 10e-3 * near * base / far


def grid():
    """The bench's sweep, 40 points a decade from 1 MHz to 300 GHz."""
    return [1e6 * 10 ** (k / 40) for k in range(int(40 * math.log10(300e9 / 1e6)) + 1)]


def margin_at(loop, frequency, source):
    phase = math.degrees(cmath.phase(loop(frequency, source)))
    return 180 - abs(phase - 360 * math.floor((phase + 180) / 360))


def margins(loop, source):
    """Phase margin at each 0 dB crossing, read at the first grid point past it as the bench does."""
    points = grid()
    return [margin_at(loop, after, source) for before, after in zip(points, points[1:])
            if (abs(loop(before, source)) >= 1) != (abs(loop(after, source)) >= 1)]


def check_crossings(loop, text):
    """Each crossing that the bench prints: its margin is the loop's own at that frequency."""
    found = CROSSING.findall(text)
    for frequency, margin, source in found:
        assert float(margin) == pytest.approx(margin_at(loop, float(frequency), float(source)), abs=0.01)
    return [(float(source), float(margin)) for _, margin, source in found]


def measurement(order="1e9 50"):
    """The bench from its probe to its end, which holds the whole loop-gain measurement."""
    with open(STAB) as handle:
        text = handle.read()
    text = text[text.index("* double-injection probe"):]
    assert "foreach load 1e9 50" in text
    return text.replace("foreach load 1e9 50", f"foreach load {order}")


def run(tmp_path, text):
    deck = tmp_path / "stab_known.sp"
    deck.write_text("* Loop gain of a known loop\n" + text)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return figures, result.stdout


def test_the_bench_reads_a_one_pole_loop():
    # closed form: 6.67 at dc, pole at 159 MHz, crossing at 1.05 GHz with 98.6 deg of margin
    resistance = 1e3 * 2e3 / 3e3
    pole = 1 / (2 * math.pi * resistance * 1.5e-12)
    crossing = pole * math.sqrt((10e-3 * resistance) ** 2 - 1)
    assert margins(one_pole, 1e9) == [pytest.approx(180 - math.degrees(math.atan(crossing / pole)), abs=0.6)]


def test_one_pole_figures(tmp_path):
    figures, text = run(tmp_path, ONE_POLE + measurement())
    assert [source for source, _ in check_crossings(one_pole, text)] == [1e9, 50]
    assert figures["phase_margin_min_deg"] == pytest.approx(margins(one_pole, 1e9)[0], abs=0.5)
    assert figures["loop_gain_open_max_db"] == pytest.approx(20 * math.log10(abs(one_pole(1e6, 1e9))), abs=0.01)
    in_band = [abs(one_pole(f, 50)) for f in grid() if 3e9 <= f <= 10e9]
    assert figures["loop_gain_50ohm_band_max_db"] == pytest.approx(20 * math.log10(max(in_band)), abs=0.1)


@pytest.mark.parametrize("order", ["1e9 50", "50 1e9"])
def test_the_least_margin_of_both_sources_is_taken_in_either_order(tmp_path, order):
    open_margin, loaded_margin = margins(two_pole, 1e9), margins(two_pole, 50)
    assert len(open_margin) == len(loaded_margin) == 1
    assert loaded_margin[0] - open_margin[0] > 30
    figures, text = run(tmp_path, TWO_POLE + measurement(order))
    crossings = check_crossings(two_pole, text)
    assert sorted(source for source, _ in crossings) == [50, 1e9]
    assert figures["phase_margin_min_deg"] == min(margin for _, margin in crossings)
    assert figures["phase_margin_min_deg"] == pytest.approx(open_margin[0], abs=0.5)
    assert figures["loop_gain_50ohm_max_db"] == pytest.approx(20 * math.log10(abs(two_pole(1e6, 50))), abs=0.01)


def test_a_loop_that_never_crosses_0_db_gives_no_margin(tmp_path):
    figures, text = run(tmp_path, ONE_POLE.replace("gamp lnaout 0 feedback_in 0 10m", "gamp lnaout 0 feedback_in 0 1m")
                        + measurement())
    assert "phase_margin_min_deg" not in figures
    assert "no 0 dB crossing" in text
    assert figures["loop_gain_open_max_db"] == pytest.approx(20 * math.log10(1e-3 * 2e3 / 3), abs=0.01)
