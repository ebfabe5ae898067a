import math

import numpy as np
import pytest

from benches import tones

TONES = [100e6, 300e6, 500e6, 700e6, 900e6]
PERIOD = 10e-9


def write_record(path, gains_lin, delays, phases, incident=0.01, offset=0.05, extra=None):
    # uneven time steps, as ngspice writes them
    rng = np.random.default_rng(7)
    steps = rng.uniform(2e-12, 8e-12, size=6000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= 25e-9]
    value = np.full_like(time, offset)
    for frequency, gain, delay, phase in zip(TONES, gains_lin, delays, phases):
        value += gain * incident * np.cos(2 * math.pi * frequency * (time - delay) + phase)
    if extra is not None:
        value += extra(time)
    np.savetxt(path, np.column_stack([time, value]))
    return path


def test_known_gain_and_flat_delay(tmp_path):
    path = write_record(tmp_path / "a.txt", [10.0] * 5, [200e-12] * 5, [0.0] * 5)
    gain, delay = tones.measure([str(path)], TONES, [0.0] * 5, 0.01, PERIOD)[str(path)]
    assert np.allclose(gain, 20.0, atol=0.02)
    assert np.allclose(delay, 200e-12, atol=0.5e-12)


def test_factor_of_two_and_incident_scale(tmp_path):
    path = write_record(tmp_path / "a.txt", [10, 20, 10, 10, 10], [0] * 5, [0] * 5)
    gain, _ = tones.measure([str(path)], TONES, [0] * 5, 0.01, PERIOD)[str(path)]
    assert gain[1] - gain[0] == pytest.approx(6.02, abs=0.03)
    gain_half, _ = tones.measure([str(path)], TONES, [0] * 5, 0.02, PERIOD)[str(path)]
    assert gain[0] - gain_half[0] == pytest.approx(6.02, abs=0.03)


def test_drive_phases_are_removed_and_sign_of_delay(tmp_path):
    phases = [math.pi * k * k / 5 for k in range(5)]
    delays = [100e-12, 100e-12, 150e-12, 150e-12, 150e-12]
    path = write_record(tmp_path / "a.txt", [5.0] * 5, delays, phases)
    _, delay = tones.measure([str(path)], TONES, phases, 0.01, PERIOD)[str(path)]
    # a longer delay at the upper tones reads as a larger group delay there, never a negative one
    assert delay[0] == pytest.approx(100e-12, abs=1e-12)
    assert delay[-1] == pytest.approx(150e-12, abs=1e-12)
    assert delay[1] > 100e-12


def test_out_of_band_tones_are_rejected(tmp_path):
    def leakage(time):
        return 0.2 * np.sin(2 * math.pi * 2.9e9 * time) + 0.1 * np.sin(2 * math.pi * 200e6 * time)
    path = write_record(tmp_path / "a.txt", [4.0] * 5, [0] * 5, [0] * 5, extra=leakage)
    gain, _ = tones.measure([str(path)], TONES, [0] * 5, 0.01, PERIOD)[str(path)]
    assert np.allclose(gain, 20 * math.log10(4.0), atol=0.05)


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_summary_takes_the_worst_record_in_either_order(tmp_path, order):
    low = write_record(tmp_path / "low.txt", [3.0] * 5, [0, 0, 0, 40e-12, 40e-12], [0] * 5)
    high = write_record(tmp_path / "high.txt", [8.0] * 5, [0] * 5, [0] * 5)
    files = {"low": str(low), "high": str(high)}
    results = tones.measure([files[name] for name in order], TONES, [0] * 5, 0.01, PERIOD)
    figures = tones.summary(results)
    assert figures["gain_min_db"] == pytest.approx(20 * math.log10(3.0), abs=0.05)
    assert figures["gain_ripple_db"] == pytest.approx(20 * math.log10(8.0 / 3.0), abs=0.05)
    # 40 ps more delay from 700 MHz up is a 140 ps step of group delay between 500 and 700 MHz
    assert figures["gd_var_ps"] == pytest.approx(140.0, abs=1.0)


def test_main_prints_figures_and_alias(tmp_path, capsys, monkeypatch):
    write_record(tmp_path / "tones_2900.txt", [10.0] * 5, [0] * 5, [0] * 5)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = tones.main(["tones_*.txt", "--tones", ",".join(str(t) for t in TONES),
                       "--incident", "0.01", "--period", "1e-8", "--figures", "gain_min_db=gain_db"])
    out = capsys.readouterr().out
    assert code == 0
    assert "gain_db = 20" in out
    assert "gain_min_db" not in out.replace("gain_db", "")


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tones.main(["none_*.txt", "--tones", "1e8", "--incident", "0.01", "--period", "1e-8"]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("0 0.1\n1e-12 nan-ish\n")
    with pytest.raises(tones.MeasureError):
        tones.read_wave(str(path))


def test_short_record_fails(tmp_path):
    path = write_record(tmp_path / "a.txt", [1.0] * 5, [0] * 5, [0] * 5)
    with pytest.raises(tones.MeasureError):
        tones.measure([str(path)], TONES, [0] * 5, 0.01, 40e-9)


def test_non_periodic_tone_fails(tmp_path):
    path = write_record(tmp_path / "a.txt", [1.0] * 5, [0] * 5, [0] * 5)
    with pytest.raises(tones.MeasureError):
        tones.measure([str(path)], [150e6], [0], 0.01, PERIOD)
