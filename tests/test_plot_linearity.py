import json

import pytest

from scripts import plot_linearity


def result(p1db=-20.0):
    rows = [{"tones": 1, "power": power, "gain": 22.8 - max(0.0, power + 24) * 0.3} for power in (-40, -24, -20, -16)]
    rows.insert(1, {"tones": 2, "power": -30, "fundamental": [22.5, 22.5], "product": [-15.0, -17.0]})
    return {lo: {"rows": rows, "p1db": p1db, "iip3": -11.0} for lo in plot_linearity.LOS}


def write(folder, relative, data):
    path = folder / relative / "linearity.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(data) if not isinstance(data, str) else data)
    return path


def test_every_corner_is_plotted(tmp_path):
    write(tmp_path, "corners/spec/linearity_fine/typ", result())
    write(tmp_path, "high_rail/spec/linearity_fine/slow_vdd_2.75", result(-20.6))
    output = tmp_path / "plot.png"
    assert plot_linearity.main([str(tmp_path), str(output)]) == 0
    assert output.read_bytes()[:4] == b"\x89PNG"
    found = plot_linearity.find_results(str(tmp_path))
    assert [plot_linearity.label(name) for name in found] == ["typ", "slow, 2.75 V"]


def test_one_tone_rows_only_in_the_curve(tmp_path):
    path = write(tmp_path, "typ", result(-21.0))
    powers, gains, p1db = plot_linearity.read_curves(str(path))[plot_linearity.LOS[1]]
    assert powers == [-40.0, -24.0, -20.0, -16.0]
    assert gains[0] > gains[-1] and p1db == -21.0


def test_missing_or_garbled_results_fail(tmp_path):
    assert plot_linearity.main([str(tmp_path / "none"), str(tmp_path / "a.png")]) == 1
    assert plot_linearity.main([str(tmp_path), str(tmp_path / "a.png")]) == 1
    write(tmp_path, "typ", "{not json")
    assert plot_linearity.main([str(tmp_path), str(tmp_path / "a.png")]) == 1
    data = result()
    del data[plot_linearity.LOS[0]]
    with pytest.raises(plot_linearity.PlotError):
        plot_linearity.read_curves(str(write(tmp_path, "slow", data)))
    assert not (tmp_path / "a.png").exists()
