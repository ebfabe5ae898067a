import math

import numpy as np
import pytest

from benches import linearity, npn_stress

LO = 2.9e9


def cubic_record(steps, gain=10.0, iip3_dbm=-10.0, leak=0.0, drift=0.0):
    """Output of a memoryless cubic stage driven at IF by the planned steps, on an uneven time grid."""
    # a1 x - a3 x^3 has its input intercept at sqrt(4 a1 / (3 a3))
    a3 = 4 * gain / (3 * linearity.amplitude(iip3_dbm) ** 2)
    rng = np.random.default_rng(3)
    time = np.concatenate([[0.0], np.cumsum(rng.uniform(2e-12, 6e-12, size=int(steps[-1]["end"] / 2e-12)))])
    time = np.append(time[time < steps[-1]["end"]], steps[-1]["end"])
    drive = np.zeros_like(time)
    for step in steps:
        inside = (time >= step["start"]) & (time <= step["end"])
        for offset in step["tones"]:
            drive[inside] += linearity.amplitude(step["power"]) * np.sin(2 * math.pi * offset * time[inside])
    value = gain * drive - a3 * drive ** 3 + 0.4 + drift * time
    value += leak * np.sin(2 * math.pi * LO * time)
    return time, value


def stress_log(values):
    return "\n".join(f"npn {name}: {value} V at {at} ns" for name, (value, at) in values.items())


def plain_stress(level=1.0):
    return {name: (level, 5.0) for name in dict(npn_stress.DEVICES)}


def write_records(folder, steps, **options):
    time, value = cubic_record(steps, **options)
    for key in linearity.RECORDS:
        np.savetxt(folder / f"linearity_{key}_{linearity.tag(LO)}.txt", np.column_stack([time, value]))


def test_incident_amplitude_of_minus_40_dbm():
    assert linearity.amplitude(-40) == pytest.approx(3.162e-3, rel=1e-3)
    assert linearity.amplitude(-34) / linearity.amplitude(-40) == pytest.approx(2.0, rel=5e-3)


@pytest.mark.parametrize("sweep", sorted(linearity.SWEEPS))
@pytest.mark.parametrize("lo", linearity.LOS)
def test_every_source_starts_on_a_whole_period_and_sums_to_the_step(sweep, lo):
    steps, sources = linearity.plan(sweep, lo)
    lines = sources.splitlines()
    assert lines[0].split()[2] == "0" and lines[-1].split()[1] == "rf_src"
    amplitudes = {}
    for line in lines:
        fields = line.replace("(", " ").replace(")", " ").split()
        change, frequency, start = float(fields[5]), float(fields[6]), float(fields[7])
        assert frequency * start == pytest.approx(round(frequency * start), abs=1e-6)
        amplitudes.setdefault(frequency, []).append((start, change))
    for step in steps:
        for offset in step["tones"]:
            held = sum(change for start, change in amplitudes[lo + offset] if start <= step["start"] + 1e-15)
            assert held == pytest.approx(2 * linearity.amplitude(step["power"]), rel=1e-5)
        assert step["end"] - step["window_from"] >= 2 * linearity.IF_PERIOD - 1e-15
        assert step["window_from"] > step["start"]


def test_compression_point_by_interpolation_in_either_order():
    powers = [-40, -28, -24, -22, -20, -18]
    gains = [20.0, 19.9, 19.7, 19.5, 18.5, 17.0]
    # half way in mW between -22 and -20 dBm
    expected = 10 * math.log10((10 ** -2.2 + 10 ** -2.0) / 2)
    assert linearity.compression_point(powers, gains) == pytest.approx(expected, abs=1e-9)
    assert linearity.compression_point(powers[::-1], gains[::-1]) == pytest.approx(expected, abs=1e-9)


def test_compression_point_missing_fails():
    with pytest.raises(linearity.LinearityError):
        linearity.compression_point([-40, -20, -16], [20.0, 19.8, 19.5])
    with pytest.raises(linearity.LinearityError):
        linearity.compression_point([-40], [20.0])


def test_intercept_takes_the_larger_product_at_the_small_signal_gain():
    row = {"power": -30.0, "fundamental": [19.0, 19.0], "product": [-20.0, -16.0]}
    assert linearity.intercept(row, 20.0) == pytest.approx(-12.0)
    row = {"power": -30.0, "fundamental": [19.0, 19.0], "product": [-16.0, -20.0]}
    assert linearity.intercept(row, 20.0) == pytest.approx(-12.0)
    assert linearity.intercept(row, 26.0) == pytest.approx(-9.0)


def test_cubic_stage_gives_its_known_compression_and_intercept(tmp_path):
    steps, _ = linearity.plan("ci", LO)
    write_records(tmp_path, steps, leak=0.05, drift=1e4)
    result = linearity.measure_lo(str(tmp_path), LO, steps, stress_log(plain_stress()))
    # a cubic compresses by 1 dB 9.64 dB under its intercept
    assert result["p1db"] == pytest.approx(-19.64, abs=0.25)
    assert result["iip3"] == pytest.approx(-10.0, abs=0.3)
    first = result["rows"][0]
    assert first["gain"] == pytest.approx(20.0, abs=0.03)


def test_gain_scale_moves_the_points(tmp_path):
    steps, _ = linearity.plan("ci", LO)
    write_records(tmp_path, steps, iip3_dbm=-13.0)
    result = linearity.measure_lo(str(tmp_path), LO, steps, stress_log(plain_stress()))
    assert result["p1db"] == pytest.approx(-22.64, abs=0.25)
    assert result["iip3"] == pytest.approx(-13.0, abs=0.3)


def test_compression_between_distant_steps(tmp_path):
    # no step between -40 and -24 dBm, and the point falls there
    steps, _ = linearity.plan("ci", LO)
    write_records(tmp_path, steps, iip3_dbm=-16.0)
    result = linearity.measure_lo(str(tmp_path), LO, steps, stress_log(plain_stress()))
    assert result["p1db"] == pytest.approx(-25.64, abs=0.4)
    assert result["p1db"] < -25.64 + 0.1


def test_stage_levels_of_the_fine_sweep(tmp_path):
    steps, _ = linearity.plan("fine", LO)
    write_records(tmp_path, steps)
    result = linearity.measure_lo(str(tmp_path), LO, steps, stress_log(plain_stress()))
    levels = dict(result["stages"]["out"])
    assert levels[-34.0] == pytest.approx(10 * linearity.amplitude(-34), rel=0.01)
    assert result["p1db"] == pytest.approx(-19.64, abs=0.15)


def test_missing_or_garbled_record_fails(tmp_path):
    steps, _ = linearity.plan("ci", LO)
    with pytest.raises(linearity.tones.MeasureError):
        linearity.measure_lo(str(tmp_path), LO, steps, stress_log(plain_stress()))
    write_records(tmp_path, steps)
    (tmp_path / f"linearity_out_{linearity.tag(LO)}.txt").write_text("0 0.1\n1e-12 nan-ish\n")
    with pytest.raises(linearity.tones.MeasureError):
        linearity.measure_lo(str(tmp_path), LO, steps, stress_log(plain_stress()))


def test_short_record_fails(tmp_path):
    steps, _ = linearity.plan("ci", LO)
    time, value = cubic_record(steps)
    keep = time < steps[-1]["end"] - 5e-9
    for key in linearity.RECORDS:
        np.savetxt(tmp_path / f"linearity_{key}_{linearity.tag(LO)}.txt", np.column_stack([time[keep], value[keep]]))
    with pytest.raises(linearity.LinearityError):
        linearity.measure_lo(str(tmp_path), LO, steps, stress_log(plain_stress()))


def test_missing_device_in_log_fails():
    values = plain_stress()
    values.pop("buffer_n")
    with pytest.raises(linearity.LinearityError):
        linearity.read_stress(stress_log(values))
    with pytest.raises(linearity.LinearityError):
        linearity.read_stress(stress_log(plain_stress()).replace("1.0 V", "garbled V", 1))


def test_worst_device_and_lower_points_in_both_orders():
    low = plain_stress(1.2)
    high = dict(plain_stress(1.1), buffer_p=(1.45, 71.2))
    first = {"p1db": -20.0, "iip3": -9.0, "stress": low}
    second = {"p1db": -21.9, "iip3": -11.5, "stress": high}
    for results in ({2.9e9: first, 9.1e9: second}, {9.1e9: second, 2.9e9: first}):
        figures = linearity.summarise(results)
        assert figures["p1db_min_dbm"] == -21.9 and figures["p1db_lo"] == 9.1e9
        assert figures["iip3_min_dbm"] == -11.5
        assert figures["vce_max_v"] == 1.45 and figures["vce_device"] == "buffer_p" and figures["vce_ns"] == 71.2
    with pytest.raises(linearity.LinearityError):
        linearity.summarise({})


def test_stress_window_ends_with_the_last_step_up_to_minus_22_dbm():
    steps, _ = linearity.plan("ci", LO)
    until = linearity.stress_end(steps)
    at = [step for step in steps if step["end"] == until][0]
    assert at["power"] == -22.0
    _, text = linearity.deck("ci", LO, "header.spice", "cells.spice")
    assert f"to={until:.6e}" in text and text.count("meas tran") == 2 * len(npn_stress.DEVICES)


def test_without_signoff_environment_the_bench_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert linearity.main([]) == 1


def test_a_pair_counts_at_its_peak_in_the_stress_window():
    steps = [{"tones": (500e6,), "power": -40.0, "end": 20e-9},
             {"tones": (400e6, 500e6), "power": -30.0, "end": 40e-9},
             {"tones": (400e6, 500e6), "power": -26.0, "end": 60e-9},
             {"tones": (500e6,), "power": -22.0, "end": 70e-9}]
    assert linearity.stress_end(steps) == 40e-9
    steps[2]["power"] = -29.0
    assert linearity.stress_end(steps) == 70e-9
