import copy
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from model import debye, params, receiver

ROOT = Path(__file__).resolve().parents[1]

TYPICAL = ROOT / "tests" / "cases" / "model_params_typ.json"
TONES = 100e6 * np.arange(1, 10)


def delay_table(frequencies, gain, delay):
    frequencies = np.asarray(frequencies, dtype=float)
    response = gain * np.exp(-2j * math.pi * frequencies * delay)
    return {"gain_re": response.real.tolist(), "gain_im": response.imag.tolist(), "f": frequencies.tolist()}


def linear_dac(lsb, direction, common=0.005):
    code = np.arange(64)
    return {"code": code.tolist(), "out_v": (common + direction * (code - 32) * lsb).tolist(),
            "half_v": -direction * lsb / 2}


def build(lna=(1.0, 0.0), mixer=(1.0, 0.0), buffer=(1.0, 0.0), los=(2.9e9, 9.1e9), noise=None, dac=None):
    """Checked parameters with flat tables of the given (gain, delay) a stage."""
    rf = np.linspace(1.5e9, 11e9, 39)
    intermediate = np.linspace(50e6, 1e9, 20)

    def table(frequencies, stage, name):
        entry = delay_table(frequencies, *stage)
        return {name: entry.pop("f"), **entry}

    mixers = []
    for lo in los:
        gain = mixer[lo] if isinstance(mixer, dict) else mixer
        mixers.append({"lo_hz": lo, **table(intermediate, gain, "if_hz")})
    data = {
        "corner": "typ",
        "lna": table(rf, lna, "freq_hz"),
        "mixer": mixers,
        "buffer": table(intermediate, buffer, "freq_hz"),
        "noise": noise or {"freq_hz": [1e9, 11e9], "lna_factor": [2.0, 2.0], "lna_gain": [10.0, 10.0],
                           "mixer_dsb_factor": 10.0},
        "dac": dac or linear_dac(3.2e-3, -1),
        "comparator": {"sigma_mv": 1.2, "seeds": 5},
    }
    return params.check(data, "test")


# Gain and delay

def test_pure_delay_gives_linear_phase_and_its_group_delay():
    delay = 123e-12
    table = delay_table(np.linspace(1e9, 11e9, 41), 1.0, delay)
    f = np.linspace(1.13e9, 10.97e9, 57)
    response = receiver.interpolate(f, table["f"], np.array(table["gain_re"]) + 1j * np.array(table["gain_im"]))
    phase_error = np.angle(response * np.exp(2j * math.pi * f * delay))
    assert np.max(np.abs(phase_error)) < 1e-9
    assert np.allclose(receiver.group_delay(f, response), delay, rtol=1e-9, atol=0)


def test_stage_delays_add_in_the_chain():
    chain = build(lna=(1.0, 40e-12), mixer=(1.0, 30e-12), buffer=(1.0, 20e-12))
    for lo in (2.9e9, 9.1e9):
        gain = receiver.conversion_gain(TONES, lo, chain)
        expected = -2 * math.pi * ((lo + TONES) * 40e-12 + TONES * 50e-12)
        assert np.max(np.abs(np.angle(gain * np.exp(-1j * expected)))) < 1e-9
        assert np.allclose(receiver.group_delay(TONES, gain), 90e-12, rtol=1e-9, atol=0)


@pytest.mark.parametrize("stage", ["lna", "mixer", "buffer"])
def test_six_db_attenuator_in_any_stage(stage):
    chain = build(**{stage: (10 ** (-6 / 20), 0.0)})
    gain = receiver.conversion_gain(TONES, 2.9e9, chain)
    assert np.allclose(receiver.gain_db(gain), -6.0, atol=1e-9)


def test_magnitude_is_interpolated_in_db():
    gain = receiver.interpolate(1.5e9, [1e9, 2e9], [1.0, 0.01])
    assert receiver.gain_db(gain) == pytest.approx(-20.0, abs=1e-9)


@pytest.mark.parametrize("los", [(2.9e9, 9.1e9), (9.1e9, 2.9e9)])
def test_mixer_table_of_the_lo_asked_for(los):
    chain = build(mixer={2.9e9: (2.0, 0.0), 9.1e9: (3.0, 0.0)}, los=los)
    assert np.allclose(np.abs(receiver.conversion_gain(TONES, 2.9e9, chain)), 2.0)
    assert np.allclose(np.abs(receiver.conversion_gain(TONES, 9.1e9, chain)), 3.0)


def test_frequencies_outside_the_tables_raise():
    chain = build()
    with pytest.raises(receiver.ModelError, match="no mixer table"):
        receiver.conversion_gain(TONES, 6.0e9, chain)
    with pytest.raises(receiver.ModelError, match="outside the table"):
        receiver.conversion_gain([1.2e9], 2.9e9, chain)
    with pytest.raises(receiver.ModelError, match="outside the table"):
        receiver.lna_gain(12e9, chain)


# Noise

def test_hand_case_counts_the_mixer_twice():
    factor = receiver.noise_factor_ssb(2.0, 2.0, 10.0, 10.0, 10.0)
    assert factor == pytest.approx(5.8, abs=1e-9)
    assert factor != pytest.approx(4.9, abs=1e-3)


def test_noisy_lna_with_noiseless_mixer_costs_3db_by_image_folding():
    noise = {"freq_hz": [1e9, 11e9], "lna_factor": [2.5, 2.5], "lna_gain": [20.0, 20.0], "mixer_dsb_factor": 1.0}
    chain = build(noise=noise)
    figure = receiver.chain_noise_figure_db(TONES, 6.0e9, chain)
    assert np.allclose(figure - 10 * math.log10(2.5), 10 * math.log10(2.0), atol=1e-9)


def test_signal_and_image_bands_are_not_swapped():
    noise = {"freq_hz": [2e9, 4e9], "lna_factor": [2.0, 4.0], "lna_gain": [10.0, 30.0], "mixer_dsb_factor": 6.0}
    chain = build(noise=noise)

    # The signal band at 3.5 GHz has F 3.5 and G 25 and the image at 2.5 GHz F 2.5 and G 15.
    # Swapped bands would give F = 9.0.
    figure = receiver.chain_noise_figure_db(0.5e9, 3e9, chain)
    assert figure == pytest.approx(10 * math.log10(3.5 + 2.5 * 15 / 25 + 2 * 5 / 25), abs=1e-9)


# Offset and trim

@pytest.mark.parametrize("direction, expected_code", [(-1, 39), (1, 25)])
def test_search_finds_the_known_code(direction, expected_code):
    lsb = 3.2e-3
    chain = build(dac=linear_dac(lsb, direction))
    code, residual = receiver.search(7.3 * lsb, chain)
    assert code == expected_code
    assert residual == pytest.approx(0.3 * lsb, abs=1e-12)

    code, residual = receiver.search(-7.3 * lsb, chain)
    assert code == 64 - expected_code
    assert residual == pytest.approx(-0.3 * lsb, abs=1e-12)


@pytest.mark.parametrize("direction", [-1, 1])
def test_search_ends_within_half_an_lsb_across_the_span(direction):
    lsb = 3.2e-3
    chain = build(dac=linear_dac(lsb, direction))
    for offset in np.linspace(-31.4, 31.4, 157) * lsb:
        _, residual = receiver.search(offset, chain)
        assert abs(residual) <= lsb / 2 + 1e-12, offset


def test_comparator_offset_shifts_the_residual():
    lsb = 3.2e-3
    chain = build(dac=linear_dac(lsb, -1))
    _, residual = receiver.search(7.3 * lsb, chain, comparator_offset_v=0.9 * lsb)
    assert residual == pytest.approx(-0.7 * lsb, abs=1e-12)


@pytest.mark.parametrize("direction", [-1, 1])
def test_trim_range_of_a_linear_dac(direction):
    # 32 steps below mid code and 31 above, so the short side reaches 31 LSB plus half an LSB
    lsb = 3.2e-3
    chain = build(dac=linear_dac(lsb, direction))
    assert receiver.trim_range(chain, 0.0, lsb / 2 + 1e-9, 1e-6) == pytest.approx(31.5 * lsb, abs=2e-6)

    # a comparator offset within the limit widens it by the same amount, of either sign
    for offset in (0.3 * lsb, -0.3 * lsb):
        reach = receiver.trim_range(chain, offset, 0.8 * lsb + 1e-9, 1e-6)
        assert reach == pytest.approx(31.8 * lsb, abs=2e-6)


@pytest.mark.parametrize("share", [0.5, 0.4])
def test_residual_bound_is_the_worst_residual_of_the_search(share):
    # HALF at 0.4 LSB leaves 0.6 LSB on the other side of each decision
    lsb = 3.2e-3
    dac = linear_dac(lsb, 1)
    dac["half_v"] = -share * lsb
    chain = build(dac=dac)
    offsets = np.linspace(-30, 30, 6001) * lsb
    for size in (0.0, 0.25 * lsb):
        bound = receiver.residual_bound(chain, size)
        assert bound == pytest.approx((1 - share) * lsb + size, abs=1e-12)

        # the bound holds for a comparator offset of either sign, and one of them reaches it
        worst = max(np.max(np.abs(receiver.search(offsets, chain, sign * size)[1])) for sign in (1, -1))
        assert worst == pytest.approx(bound, abs=0.02 * lsb)


def test_trim_range_refuses_a_limit_of_zero():
    with pytest.raises(receiver.ModelError, match="positive"):
        receiver.trim_range(build(dac=linear_dac(3.2e-3, 1)), 0.0, 0.0)


def test_lsb_and_span_of_a_linear_sweep():
    for direction in (-1, 1):
        chain = build(dac=linear_dac(2.5e-3, direction))
        assert receiver.dac_direction(chain) == direction
        assert receiver.dac_lsb(chain) == pytest.approx(2.5e-3, rel=1e-12)
        assert receiver.dac_span(chain) == pytest.approx(31.5 * 2.5e-3, rel=1e-12)
        assert receiver.dac_dnl_lsb(chain) == pytest.approx(0.0, abs=1e-9)


def sweep_with_steps(mean, special, direction):
    """A 63-step sweep whose mean step is exactly mean, with some steps set to multiples of it."""
    ordinary = (63 - sum(special.values())) * mean / (63 - len(special))
    steps = np.full(63, ordinary)
    for index, multiple in special.items():
        steps[index] = multiple * mean
    out = direction * np.concatenate([[0.0], np.cumsum(steps)])
    return {"code": list(range(64)), "out_v": out.tolist(), "half_v": -direction * mean / 2}


@pytest.mark.parametrize("direction", [-1, 1])
def test_dnl_of_one_wide_step(direction):
    chain = build(dac=sweep_with_steps(3e-3, {31: 1.5}, direction))
    assert receiver.dac_dnl_lsb(chain) == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("special", [{10: 1.5, 40: 0.3}, {10: 0.3, 40: 1.5}])
def test_dnl_takes_the_worst_step_in_either_order(special):
    chain = build(dac=sweep_with_steps(3e-3, special, -1))
    assert receiver.dac_dnl_lsb(chain) == pytest.approx(0.7, abs=1e-9)


# Parameter files

def test_typical_file_loads_and_saves_unchanged(tmp_path):
    loaded = params.load(TYPICAL)
    assert loaded["corner"] == "typ"
    assert [table["lo_hz"] for table in loaded["mixer"]] == [2.9e9, 9.1e9]
    first = tmp_path / "first.json"
    second = tmp_path / "second.json"
    params.save(first, loaded)
    reloaded = params.load(first)
    params.save(second, reloaded)
    assert first.read_text() == second.read_text()
    assert np.array_equal(reloaded["dac"]["out_v"], loaded["dac"]["out_v"])
    assert np.array_equal(reloaded["mixer"][1]["gain_im"], loaded["mixer"][1]["gain_im"])
    assert reloaded["noise"]["mixer_dsb_factor"] == 12.0


def test_missing_file_raises():
    with pytest.raises(params.ParameterError, match="nofile.json"):
        params.load(TYPICAL.parent / "nofile.json")


def write_changed(tmp_path, change):
    data = json.loads(TYPICAL.read_text())
    change(data)
    path = tmp_path / "changed.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("key", ["corner", "lna", "noise.mixer_dsb_factor", "dac.half_v", "mixer[1].gain_im",
                                 "comparator.sigma_mv"])
def test_removed_key_raises_and_names_it(tmp_path, key):
    def remove(data):
        parts = key.replace("[1]", ".1").split(".")
        node = data
        for part in parts[:-1]:
            node = node[int(part)] if part.isdigit() else node[part]
        del node[parts[-1]]

    path = write_changed(tmp_path, remove)
    with pytest.raises(params.ParameterError) as error:
        params.load(path)
    assert str(path) in str(error.value)
    assert key in str(error.value)


def test_garbled_file_raises(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(TYPICAL.read_text()[:200])
    with pytest.raises(params.ParameterError, match="garbled.json: not JSON"):
        params.load(path)


@pytest.mark.parametrize("old, new, key", [
    ('"mixer_dsb_factor": 12.0', '"mixer_dsb_factor": NaN', "noise.mixer_dsb_factor"),
    ('"gain_re": [3.7098', '"gain_re": [NaN', "lna.gain_re[0]"),
    ('"half_v": 0.0016', '"half_v": "1.6 mV"', "dac.half_v"),
])
def test_bad_value_raises_and_names_the_key(tmp_path, old, new, key):
    text = TYPICAL.read_text()
    assert old in text
    path = tmp_path / "bad.json"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(params.ParameterError, match=r"bad\.json: " + re.escape(key)):
        params.load(path)


@pytest.mark.parametrize("change, key", [
    (lambda data: data["buffer"]["gain_im"].pop(), "buffer"),
    (lambda data: data["lna"]["freq_hz"].__setitem__(3, 3e9), "lna.freq_hz[3]"),
    (lambda data: data["mixer"][0]["if_hz"].reverse(), "mixer[0].if_hz[1]"),
    (lambda data: data["noise"]["lna_factor"].__setitem__(2, 0.9), "noise.lna_factor[2]"),
    (lambda data: data["noise"].__setitem__("mixer_dsb_factor", -3.0), "noise.mixer_dsb_factor"),
    (lambda data: data["dac"]["code"].pop(), "dac"),
])
def test_inconsistent_tables_raise(tmp_path, change, key):
    path = write_changed(tmp_path, change)
    with pytest.raises(params.ParameterError, match=re.escape(key)):
        params.load(path)


def test_save_refuses_bad_parameters(tmp_path):
    bad = copy.deepcopy(params.load(TYPICAL))
    bad["noise"]["lna_gain"][0] = float("nan")
    path = tmp_path / "out.json"
    with pytest.raises(params.ParameterError, match="noise.lna_gain"):
        params.save(path, bad)
    assert not path.exists()


# Debye sensor

def test_debye_permittivity_limits_and_relaxation():
    eps_static, eps_inf, tau = 80.0, 5.0, 10e-12
    assert debye.permittivity(0.0, eps_static, eps_inf, tau) == pytest.approx(80.0)
    assert debye.permittivity(1e18, eps_static, eps_inf, tau) == pytest.approx(5.0, abs=1e-3)
    at_relaxation = debye.permittivity(1 / (2 * math.pi * tau), eps_static, eps_inf, tau)
    assert at_relaxation == pytest.approx(42.5 - 37.5j)


def test_air_sample_is_a_pure_delay_and_a_liquid_attenuates():
    f = np.linspace(3e9, 10e9, 8)
    air = debye.air_response(f, 3e-3)
    assert np.allclose(np.abs(air), 1.0)
    assert np.allclose(receiver.group_delay(f, air), 3e-3 / debye.SPEED_OF_LIGHT, rtol=1e-9)
    liquid = debye.sensor_response(f, 80.0, 5.0, 10e-12)
    assert np.all(np.abs(liquid) < 1.0)


def test_newman_phases_and_tone_plan():
    assert np.allclose(debye.newman_phases(4), [0, math.pi / 4, math.pi, 9 * math.pi / 4])
    tones = debye.multitone([2.9e9, 9.1e9])
    assert np.allclose(tones["rf_hz"][:9], 2.9e9 + TONES)
    assert np.allclose(tones["rf_hz"][9:], 9.1e9 + TONES)
    assert np.allclose(np.abs(tones["phasor"]), 1.0)


def test_recovery_through_an_unchanged_receiver_is_exact():
    chain = params.load(TYPICAL)
    magnitude, phase = debye.measure([2.9e9, 9.1e9], 80.0, 5.0, 10e-12, chain)
    assert magnitude < 1e-9
    assert phase < 1e-9


def test_recovery_shows_a_receiver_that_moved_since_calibration():
    calibration = build()
    weaker = build(lna=(0.5, 0.0))
    magnitude, phase = debye.measure([2.9e9, 9.1e9], 80.0, 5.0, 10e-12, weaker, calibration)
    assert magnitude == pytest.approx(20 * math.log10(2.0), abs=1e-9)
    assert phase < 1e-9

    # 10 ps more in the buffer turns the 900 MHz tone by 3.24 degrees
    slower = build(buffer=(1.0, 10e-12))
    magnitude, phase = debye.measure([2.9e9], 80.0, 5.0, 10e-12, slower, calibration)
    assert magnitude < 1e-9
    assert phase == pytest.approx(360 * 900e6 * 10e-12, abs=1e-9)


@pytest.mark.parametrize("sigma, seeds", [(0.0, 5), (-1.0, 5), (1.2, 1), (1.2, 2.5)])
def test_comparator_needs_a_positive_sigma_from_at_least_two_seeds(tmp_path, sigma, seeds):
    def change(data):
        data["comparator"] = {"sigma_mv": sigma, "seeds": seeds}
    with pytest.raises(params.ParameterError, match="comparator"):
        params.load(write_changed(tmp_path, change))
