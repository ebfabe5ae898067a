import pytest

from benches import dac_dnl

UNIT = 6.8e-6


def write(path, currents, half=None, header="dac_codes"):
    lines = [header] + [f"code {code} {current:.9e}" for code, current in currents.items()]
    if half is not None:
        lines.append(f"half 32 {half:.9e}")
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def ideal(steps=None):
    """Codes from -31.5 to +31.5 LSB, with the given steps (code: size in LSB) changed."""
    steps = steps or {}
    currents, level = {0: -31.5 * UNIT}, -31.5 * UNIT
    for code in range(1, 64):
        level += steps.get(code, 1.0) * UNIT
        currents[code] = level
    return currents


def figures(out):
    found = {}
    for line in out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def run(path, capsys):
    code = dac_dnl.main([path])
    return code, figures(capsys.readouterr().out)


def test_ideal_codes(tmp_path, capsys):
    currents = ideal()
    code, found = run(write(tmp_path / "a.txt", currents, currents[32] - 0.5 * UNIT), capsys)
    assert code == 0
    assert found["dnl_lsb"] == pytest.approx(0.0, abs=2e-4)
    assert found["lsb_ua"] == pytest.approx(6.8, abs=2e-4)
    assert found["half_step_lsb"] == pytest.approx(-0.5, abs=2e-4)


def test_known_steps_either_order(tmp_path, capsys):
    # a 1.3 LSB step at 32 and a 0.9 LSB step at 16 leave the span at 63.2 LSB
    currents = ideal({32: 1.3, 16: 0.9})
    lsb = 63.2 / 63
    code, found = run(write(tmp_path / "a.txt", currents, currents[32]), capsys)
    assert code == 0
    assert found["dnl_worst_code"] == 32
    assert found["dnl_lsb"] == pytest.approx(1.3 / lsb - 1, abs=2e-4)
    assert found["lsb_ua"] == pytest.approx(6.8 * lsb, abs=2e-4)

    # the same two errors swapped in size move the worst code to 16
    currents = ideal({32: 0.9, 16: 1.3})
    code, found = run(write(tmp_path / "b.txt", currents, currents[32]), capsys)
    assert code == 0
    assert found["dnl_worst_code"] == 16
    assert found["dnl_lsb"] == pytest.approx(1.3 / lsb - 1, abs=2e-4)


def test_non_monotonic_step(tmp_path, capsys):
    # a step backwards by a fifth of an LSB at the major carry reads 1.2 LSB or more
    currents = ideal({32: -0.2})
    code, found = run(write(tmp_path / "a.txt", currents, currents[32]), capsys)
    assert code == 0
    assert found["dnl_worst_code"] == 32
    assert found["dnl_lsb"] > 1.19


def test_swapped_outputs_fail(tmp_path, capsys):
    currents = {code: -current for code, current in ideal().items()}
    code, found = run(write(tmp_path / "a.txt", currents, 0.0), capsys)
    assert code != 0
    assert "dnl_lsb" not in found


def test_missing_code_fails(tmp_path, capsys):
    currents = ideal()
    del currents[17]
    code, found = run(write(tmp_path / "a.txt", currents, 0.0), capsys)
    assert code != 0
    assert "dnl_lsb" not in found


def test_missing_half_fails(tmp_path, capsys):
    code, found = run(write(tmp_path / "a.txt", ideal()), capsys)
    assert code != 0


def test_garbled_input_fails(tmp_path, capsys):
    path = tmp_path / "a.txt"
    write(path, ideal(), 0.0)
    path.write_text(path.read_text().replace("code 40 ", "code 40 x"))
    assert run(str(path), capsys)[0] != 0
    write(path, ideal(), 0.0, header="something else")
    assert run(str(path), capsys)[0] != 0
    path.write_text(path.read_text().replace("something else", "dac_codes").replace("code 3 ", "code 3 nan #"))
    assert run(str(path), capsys)[0] != 0
    assert run(str(tmp_path / "absent.txt"), capsys)[0] != 0


def test_duplicate_code_fails(tmp_path, capsys):
    path = tmp_path / "a.txt"
    write(path, ideal(), 0.0)
    path.write_text(path.read_text() + "code 5 1e-6\n")
    assert run(str(path), capsys)[0] != 0
