import math

import numpy as np
import pytest

from scripts import plot_curves

TONES = [100e6, 300e6, 500e6, 700e6, 900e6]
PHASES = [math.radians(degrees) for degrees in (0, 36, 144, 324, 576)]
INCIDENT = 3.162e-3
SETTINGS = {"tones": TONES, "phases": PHASES, "incident": INCIDENT, "period": 10e-9}

S11_TABLE = [
    ("3.00000000e+09", "-1.28309123e+01"),
    ("3.10000000e+09", "-1.31000001e+01"),
    ("6.50000000e+09", "-2.04567891e+01"),
    ("1.00000000e+10", "-9.87654321e+00"),
]

CONFIG = """
[[bench]]
name = "conv"
deck = "benches/conv.sp"
post = "python3 benches/tones.py 'conv_lo*.txt' --tones 100e6,300e6,500e6,700e6,900e6 --phases 0,0.6283,2.5133,5.6549,10.0531 --incident 3.162e-3 --period 10e-9"

[[cell]]
name = "lna_amp"
layout = "build/gds/lna_amp.gds"

[[spec]]
name = "conversion_gain"
figure = "conv.gain_min_db"
min = 15

[[spec]]
name = "s11"
figure = "sparam.s11_max_db"
max = -7

[[spec]]
name = "s11_goal"
figure = "sparam.s11_max_db"
max = -20
stretch = true

[[spec]]
name = "lna_noise_figure"
figure = "noise.nf_max_db"
max = 5
"""


def write_wrdata(path, rows):
    # same layout as ngspice's wrdata
    with open(path, "w") as handle:
        for first, second in rows:
            handle.write(f" {first}  {second} \n")
    return path


def write_conv_record(path, gains_db):
    # uneven time steps, as ngspice writes them
    rng = np.random.default_rng(11)
    time = np.concatenate([[0.0], np.cumsum(rng.uniform(2e-12, 8e-12, size=8000))])
    time = time[time <= 30e-9]
    value = np.full_like(time, 0.02)
    for frequency, gain, phase in zip(TONES, gains_db, PHASES):
        value += 10 ** (gain / 20) * INCIDENT * np.sin(2 * math.pi * frequency * time + phase)
    return write_wrdata(path, [(f"{t:.8e}", f"{v:.8e}") for t, v in zip(time, value)])


def make_runs(folder, extracted=True):
    spec = folder / "spec"
    note = "extracted by Magic" if extracted else "schematic"
    for bench in ("conv", "sparam", "noise"):
        run = spec / bench / "typ"
        run.mkdir(parents=True)
        (run / "cells.spice").write_text(f"* The cells of bench {bench}\n* lna_amp, {note}\n")
    for name in plot_curves.CONV_LOS:
        write_conv_record(spec / "conv" / "typ" / f"conv_lo{name}.txt", [18.0, 17.5, 17.0, 16.5, 16.0])
    write_wrdata(spec / "sparam" / "typ" / "s11.txt", S11_TABLE)
    write_wrdata(spec / "noise" / "typ" / "nf.txt", [(f, "3.5") for f, _ in S11_TABLE])
    config = folder / "config.toml"
    config.write_text(CONFIG)
    return spec, config


def test_s11_table_reads_back_exactly(tmp_path):
    path = write_wrdata(tmp_path / "s11.txt", S11_TABLE)
    frequency, value = plot_curves.read_curve(str(path))
    assert list(frequency) == [float(first) for first, _ in S11_TABLE]
    assert list(value) == [float(second) for _, second in S11_TABLE]


def test_conv_record_gives_known_gains(tmp_path):
    # the third tone is 6 dB down, so a lost factor of 2 in the amplitude shows
    known = [20.0, 20.0, 20.0 - 20 * math.log10(2), 20.0, 20.0]
    path = write_conv_record(tmp_path / "conv_lo2.9e9.txt", known)
    gain = plot_curves.conv_gains(str(path), SETTINGS)
    assert gain == pytest.approx(known, abs=0.03)


@pytest.mark.parametrize("reader", ["curve", "conv"])
def test_missing_file_raises(tmp_path, reader):
    path = str(tmp_path / "absent.txt")
    with pytest.raises(plot_curves.CurveError, match="no such file"):
        if reader == "curve":
            plot_curves.read_curve(path)
        else:
            plot_curves.conv_gains(path, SETTINGS)


@pytest.mark.parametrize("text,message", [
    ("", "only 0 samples"),
    (" 3.0e9  -12.5 \n 4.0e9  -1x.5 \n", "not a number"),
    (" 3.0e9  -12.5 \n 4.0e9 \n", "expected time and value"),
    (" 4.0e9  -12.5 \n 3.0e9  -11.0 \n", "does not increase"),
    (" 3.0e9  -12.5 \n 4.0e9  nan \n", "not finite"),
])
def test_garbled_curve_raises(tmp_path, text, message):
    path = tmp_path / "s11.txt"
    path.write_text(text)
    with pytest.raises(plot_curves.CurveError, match=message):
        plot_curves.read_curve(str(path))


def test_garbled_conv_record_raises(tmp_path):
    path = write_conv_record(tmp_path / "conv_lo2.9e9.txt", [20.0] * 5)
    lines = path.read_text().splitlines()
    lines[100] = " 1.0e-10  0.0.1 "
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(plot_curves.CurveError, match="not a number"):
        plot_curves.conv_gains(str(path), SETTINGS)


def test_settings_and_limits_come_from_the_configuration(tmp_path):
    config_path = tmp_path / "config.toml"
    config_path.write_text(CONFIG)
    config = plot_curves.load_config(str(config_path))
    settings = plot_curves.conv_settings(config)
    assert settings["incident"] == INCIDENT
    assert settings["period"] == 10e-9
    assert settings["phases"] == pytest.approx(PHASES, abs=1e-4)
    assert plot_curves.limit(config, plot_curves.GAIN_FIGURE, "min", "typ") == 15
    # a stretch row gates nothing, so the binding -7 dB is drawn
    assert plot_curves.limit(config, plot_curves.S11_FIGURE, "max", "typ") == -7
    assert plot_curves.limit(config, plot_curves.NF_FIGURE, "max", "typ") == 5


def test_main_writes_two_small_pictures(tmp_path, capsys):
    spec, config = make_runs(tmp_path)
    out = tmp_path / "plots"
    assert plot_curves.main([str(spec), "typ", str(out), "--config", str(config)]) == 0
    for name in ("conversion_gain_typ.png", "s11_nf_typ.png"):
        picture = out / name
        assert picture.is_file()
        assert picture.stat().st_size < 100_000
    printed = capsys.readouterr().out
    assert "reading" in printed and "wrote" in printed


def test_main_fails_on_a_missing_curve(tmp_path, capsys):
    spec, config = make_runs(tmp_path)
    (spec / "noise" / "typ" / "nf.txt").unlink()
    assert plot_curves.main([str(spec), "typ", str(tmp_path / "plots"), "--config", str(config)]) == 1
    assert "nf.txt: no such file" in capsys.readouterr().err
    assert not (tmp_path / "plots").exists()


def test_main_fails_on_a_schematic_run(tmp_path, capsys):
    spec, config = make_runs(tmp_path, extracted=False)
    assert plot_curves.main([str(spec), "typ", str(tmp_path / "plots"), "--config", str(config)]) == 1
    assert "lna_amp is not extracted" in capsys.readouterr().err
