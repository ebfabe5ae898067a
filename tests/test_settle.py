import math

import numpy as np
import pytest

from benches import settle
from benches.tones import MeasureError

TONE = 500e6


def record(path, envelope, length=150e-9, extra=None):
    time = np.arange(0, length, 3e-12)
    value = 0.3 + envelope(time) * np.sin(2 * math.pi * TONE * time)
    if extra is not None:
        value += extra(time)
    np.savetxt(path, np.column_stack([time, value]))
    return str(path)


def run(path, enable=5e-9, capsys=None):
    code = settle.main([path, "--tone", str(TONE), "--enable", str(enable)])
    return code


def figure(out):
    for line in out.splitlines():
        if line.startswith("gain_settle_ns = "):
            return float(line.split("=")[1])
    raise AssertionError(out)


def test_step_at_known_time(tmp_path, capsys):
    # tone off until 40 ns, then full: the first window wholly after 40 ns ends at 42 ns
    path = record(tmp_path / "a.txt", lambda t: 0.05 * (t >= 40e-9))
    assert run(path) == 0
    assert figure(capsys.readouterr().out) == pytest.approx(42.0 - 5.0, abs=0.6)


def test_one_db_band_edges(tmp_path, capsys):
    # 0.8 dB low until 60 ns reads as settled from the start; 1.5 dB low does not
    low_inside = 10 ** (-0.8 / 20)
    path = record(tmp_path / "a.txt", lambda t: 0.05 * np.where(t < 60e-9, low_inside, 1.0))
    assert run(path) == 0
    assert figure(capsys.readouterr().out) < 0
    low_outside = 10 ** (-1.5 / 20)
    path = record(tmp_path / "b.txt", lambda t: 0.05 * np.where(t < 60e-9, low_outside, 1.0))
    assert run(path) == 0
    # the window ending at 61 ns holds 1 ns at each level, which is inside the band
    assert figure(capsys.readouterr().out) == pytest.approx(61.0 - 5.0, abs=0.6)


def test_overshoot_counts_as_well_as_undershoot(tmp_path, capsys):
    path = record(tmp_path / "a.txt", lambda t: 0.05 * np.where((t > 30e-9) & (t < 70e-9), 1.5, 1.0))
    assert run(path) == 0
    assert figure(capsys.readouterr().out) == pytest.approx(72.0 - 5.0, abs=0.6)


def test_enable_time_is_subtracted(tmp_path, capsys):
    path = record(tmp_path / "a.txt", lambda t: 0.05 * (t >= 40e-9))
    assert run(path, enable=10e-9) == 0
    assert figure(capsys.readouterr().out) == pytest.approx(32.0, abs=0.6)


def test_lo_ripple_is_rejected(tmp_path, capsys):
    path = record(tmp_path / "a.txt", lambda t: 0.05 * (t >= 40e-9),
                  extra=lambda t: 0.05 * np.sin(2 * math.pi * 6e9 * t))
    assert run(path) == 0
    assert figure(capsys.readouterr().out) == pytest.approx(37.0, abs=0.6)


def test_unsettled_record_fails(tmp_path):
    path = record(tmp_path / "a.txt", lambda t: 0.05 * (1 + 0.5 * np.sin(2 * math.pi * 50e6 * t)))
    assert run(path) == 1


def test_missing_and_garbled_fail(tmp_path):
    assert run(str(tmp_path / "none.txt")) == 1
    bad = tmp_path / "bad.txt"
    bad.write_text("0 0\n1e-12 x\n")
    assert run(str(bad)) == 1


def test_window_must_hold_whole_periods():
    with pytest.raises(MeasureError):
        settle.window_amplitudes(np.arange(0, 1e-7, 1e-12), np.zeros(100000), 300e6, 2e-9, 0.5e-9)
