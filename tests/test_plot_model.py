"""Model plot."""

import os

import numpy as np
import pytest

from scripts import plot_model
from model import debye

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def write_run(folder, gain_offset_db=0.0, phase_deg=0.0):
    """Model bench tables of two LOs whose recovered response is off by a known ratio."""
    rows = [(lo, f_if, 22.0, 22.0 - 0.1) for lo in (2.9e9, 9.1e9) for f_if in (100e6, 500e6, 900e6)]
    np.savetxt(folder / "model_gain.txt", rows, header="lo_hz if_hz model_db transistor_db")

    water = debye.WATER_25C
    rf = np.array([3.0e9, 3.4e9, 9.2e9, 10.0e9])
    true = debye.sensor_response(rf, water["eps_static"], water["eps_inf"], water["tau"])
    recovered = true * 10 ** (gain_offset_db / 20) * np.exp(1j * np.radians(phase_deg))
    columns = [rf, true.real, true.imag, recovered.real, recovered.imag]
    np.savetxt(folder / "model_debye.txt", np.column_stack(columns),
               header="rf_hz true_re true_im recovered_re recovered_im")


def test_plot_reports_the_errors_of_the_recovered_response(tmp_path):
    write_run(tmp_path, gain_offset_db=-0.5, phase_deg=3.0)
    png = tmp_path / "model.png"
    error_db, error_deg = plot_model.plot(str(tmp_path), str(png), "typ")
    assert error_db == pytest.approx(0.5)
    assert error_deg == pytest.approx(3.0)
    assert png.stat().st_size > 1000


def test_read_table_keeps_column_order(tmp_path):
    write_run(tmp_path)
    gain = plot_model.read_table(str(tmp_path / "model_gain.txt"), plot_model.GAIN_COLUMNS)
    assert gain["transistor_db"] == pytest.approx(np.full(6, 21.9))
    assert gain["lo_hz"][0] == pytest.approx(2.9e9)


def test_missing_swapped_or_garbled_tables_fail(tmp_path):
    with pytest.raises(plot_model.PlotError, match="no such file"):
        plot_model.read_table(str(tmp_path / "model_gain.txt"), plot_model.GAIN_COLUMNS)

    write_run(tmp_path)
    path = tmp_path / "model_gain.txt"
    text = path.read_text()
    path.write_text(text.replace("model_db transistor_db", "transistor_db model_db"))
    with pytest.raises(plot_model.PlotError, match="expected lo_hz if_hz model_db transistor_db"):
        plot_model.read_table(str(path), plot_model.GAIN_COLUMNS)

    lines = text.splitlines()
    lines[2] = lines[2].replace("e+", "x+", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(plot_model.PlotError):
        plot_model.read_table(str(path), plot_model.GAIN_COLUMNS)


def test_main_fails_without_a_run(tmp_path, capsys):
    assert plot_model.main([str(tmp_path / "none"), str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err
