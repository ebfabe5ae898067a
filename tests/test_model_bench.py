"""Measurements of the model runs."""

import math

import numpy as np
import pytest

from model import decks, runs

KT4 = 4.0 * runs.BOLTZMANN * runs.T0

# LNA

def test_noise_factor_of_a_noiseless_stage_is_one_and_scales_with_power():
    source = math.sqrt(KT4 * 50.0)
    assert runs.noise_factor([source], 50.0)[0] == pytest.approx(1.0)
    assert runs.noise_factor([math.sqrt(2.0) * source], 50.0)[0] == pytest.approx(2.0)


def test_available_gain_from_the_thevenin_output():
    # 2 V open circuit per volt of EMF from 50 ohm into a 25 ohm output: 50 * 4 / 25 = 8
    gain = runs.available_gain([3e9, 4e9], np.array([2.0, 2.0j]), [25.0, 100.0])
    assert gain == pytest.approx([8.0, 2.0])


def test_available_gain_refuses_a_negative_output_resistance():
    with pytest.raises(decks.BenchError, match="not positive at 4 GHz"):
        runs.available_gain([3e9, 4e9], np.array([2.0, 2.0]), [25.0, -1.0])


# Mixer noise

def square_states(count, gain=1.0):
    """Held-state gains of an ideal commutating switch, +gain then -gain over one LO period."""
    angle = 2.0 * math.pi * (np.arange(count) + 0.5) / count
    return np.sign(np.cos(angle))[:, None] * gain * np.ones((1, 3))


def test_dsb_factor_of_an_ideal_switch_with_only_source_noise():
    # An ideal switch passes the source noise of both sidebands and every odd harmonic band,
    # whose sum is the source noise itself, with a conversion gain of 2/pi into each sideband.
    states = 64
    gains = square_states(states, 3.0)
    noise = np.full(gains.shape, 9.0 * KT4 * 20.0)
    factor = runs.dsb_factor(gains, noise, 20.0)
    expected = 1.0 / (2.0 * (2.0 / math.pi)**2)
    assert factor == pytest.approx(np.full(3, expected), rel=2e-3)

    # twice the noise power, twice the factor
    assert runs.dsb_factor(gains, 2.0 * noise, 20.0) == pytest.approx(2.0 * factor)


def test_dsb_factor_refuses_mismatched_states():
    with pytest.raises(decks.BenchError, match="four states"):
        runs.dsb_factor(square_states(8), np.ones((7, 3)), 20.0)


# DAC sweep

def dac_log(out, half_shift):
    lines = [f"dac_{code}_off = {value:.9e}" for code, value in enumerate(out)]
    lines.append(f"dac_32_half = {out[32] + half_shift:.9e}")
    return "\n".join(["Circuit: trim DAC sweep"] + lines + [""])


def test_read_dac_takes_every_code_and_the_half_shift():
    out = -0.116 + 0.0037 * np.arange(64)
    dac = runs.read_dac(dac_log(out, 0.00185))
    assert dac["out_v"] == pytest.approx(out)
    assert dac["half_v"] == pytest.approx(0.00185)


def test_read_dac_refuses_a_missing_or_garbled_code():
    out = np.zeros(64)
    log = dac_log(out, 0.0)
    with pytest.raises(decks.BenchError, match=r"\(17, False\)"):
        runs.read_dac(log.replace("dac_17_off", "dac_17_lost"))
    with pytest.raises(decks.BenchError, match="not a number"):
        runs.read_dac(log.replace("dac_5_off = 0.000000000e+00", "dac_5_off = 1.2.3"))


# Operating point

def test_node_voltages_skip_branch_currents_and_refuse_text():
    log = "ifp = 1.500e+00\nxmix.q1 = 2.1\nvdda#branch = -1e-3\n"
    assert runs.node_voltages("rest", log) == {"ifp": 1.5, "xmix.q1": 2.1}
    with pytest.raises(decks.BenchError, match="not a number"):
        runs.node_voltages("rest", "ifp = nan-ish\n")


# Files

def test_read_columns_refuses_a_missing_short_or_garbled_file(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("frequency a b\n1 2 3\n2 4 6\n")
    frequency, a, b = runs.read_columns(str(good), 3)
    assert b == pytest.approx([3.0, 6.0])

    with pytest.raises(decks.BenchError, match="was not written"):
        runs.read_columns(str(tmp_path / "none.txt"), 3)
    with pytest.raises(decks.BenchError, match="expected 4 columns"):
        runs.read_columns(str(good), 4)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("frequency a b\n1 2 3\n2 x 6\n")
    with pytest.raises(decks.BenchError):
        runs.read_columns(str(garbled), 3)


def test_setting_refuses_missing_files(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(decks.BenchError, match="SIGNOFF_HEADER names"):
        decks.Setting()


# Rest point

def test_rest_point_sets_block_nodes_and_leaves_the_freed_ones():
    rest = {"ifp": 1.5, "vloi": 1.9, "rf1": 0.0, "xdac.s0": 0.4, "xdacx.q": 0.7, "xmixi.lobp": 1.1,
            "xmixi.lobn": 1.1, "xcmp.q": 0.0}
    nodeset = decks.fixture(rest, decks.HELD_NODES + decks.CODE_NODES)["comparator"]
    for node in ("v(ifp)=1.5", "v(vloi)=1.9", "v(xdacx.q)=0.7", "v(xcmp.q)=0"):
        assert node in nodeset
    for node in ("v(rf1)", "v(xdac.s0)", "v(xmixi.lobp)", "v(xmixi.lobn)"):
        assert node not in nodeset
    assert "v(xdac.s0)=0.4" in decks.fixture(rest)["comparator"]
    assert decks.fixture()["comparator"].strip() == ""
