"""Shared ngspice runner."""

import os
import re
import stat

import pytest

from benches import spice

GOOD = "Circuit: test\nNo. of Data Rows : 12\nx = 1.5\n"


def fake_ngspice(tmp_path, monkeypatch, log, status=0, delay=0):
    program = tmp_path / "bin" / "ngspice"
    program.parent.mkdir(exist_ok=True)
    program.write_text(f"#!/bin/sh\nsleep {delay}\ncat <<'END'\n{log}END\nexit {status}\n")
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{program.parent}{os.pathsep}{os.environ['PATH']}")
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    return str(folder)


def test_a_run_writes_its_deck_and_keeps_its_log(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch, GOOD)
    result = spice.run(folder, "gain", "* gain\n.end\n", 10)
    assert result.log.startswith("Circuit: test")
    assert open(os.path.join(folder, "gain.sp")).read() == "* gain\n.end\n"
    assert open(os.path.join(folder, "gain.log")).read() == result.log
    assert result.path == os.path.join(folder, "gain.log")
    assert result.seconds >= 0


def test_a_run_writes_the_spiceinit_it_is_given(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch, GOOD)
    spice.run(folder, "gain", "* gain\n", 10, spiceinit="set num_threads=1\n")
    assert open(os.path.join(folder, ".spiceinit")).read() == "set num_threads=1\n"


@pytest.mark.parametrize("line", ["Error: no such vector vout", "Warning: can't find model npn",
                                  "doAnalyses: iteration limit reached, no convergence"])
def test_an_error_line_fails_the_run(tmp_path, monkeypatch, line):
    folder = fake_ngspice(tmp_path, monkeypatch, GOOD + line + "\n")
    with pytest.raises(spice.SpiceError, match="ngspice failed") as raised:
        spice.run(folder, "gain", "* gain\n", 10)
    assert not isinstance(raised.value, spice.Stopped)


def test_an_allowed_line_does_not_fail_the_run(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch, GOOD + "meas tran decided when v(dec)=0.6 failed! error\n")
    allowed = re.compile(r"^meas tran decided ")
    assert spice.run(folder, "cmp", "* cmp\n", 10, allowed=allowed).log.startswith("Circuit")
    with pytest.raises(spice.SpiceError):
        spice.run(folder, "cmp", "* cmp\n", 10)


def test_a_nonzero_exit_fails_the_run(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch, GOOD, status=1)
    with pytest.raises(spice.SpiceError, match="exit status 1"):
        spice.run(folder, "gain", "* gain\n", 10)


def test_an_empty_log_fails_the_run(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch, "")
    with pytest.raises(spice.SpiceError, match="printed nothing"):
        spice.run(folder, "gain", "* gain\n", 10)


def test_a_stopped_step_is_told_apart_with_its_time(tmp_path, monkeypatch):
    log = GOOD + "doAnalyses: TRAN:  Timestep too small; time = 3.52e-08, timestep = 1.25e-20: trouble\n"
    folder = fake_ngspice(tmp_path, monkeypatch, log)
    with pytest.raises(spice.Stopped) as raised:
        spice.run(folder, "wake", "* wake\n", 10)
    assert raised.value.at == pytest.approx(35.2e-9)
    assert "stopped on its time step at 35.20 ns" in str(raised.value)
    assert "too small" not in str(raised.value)


def test_a_stop_without_a_time_still_stops(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch, GOOD + "simulation(s) aborted\n")
    with pytest.raises(spice.Stopped) as raised:
        spice.run(folder, "wake", "* wake\n", 10)
    assert raised.value.at is None


def test_a_run_past_its_limit_fails(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch, GOOD, delay=3)
    with pytest.raises(spice.SpiceError, match="past its limit of 0.5 s"):
        spice.run(folder, "slow", "* slow\n", 0.5)


def test_a_missing_ngspice_or_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run(str(tmp_path), "gain", "* gain\n", 10)
    with pytest.raises(spice.SpiceError, match="does not exist"):
        spice.run(str(tmp_path / "absent"), "gain", "* gain\n", 10)


def test_a_run_gives_ngspice_the_project_root_for_nested_includes(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch, GOOD)
    program = tmp_path / "bin" / "ngspice"
    program.write_text("#!/bin/sh\necho \"root $ROOT\"\n")
    log = spice.run(folder, "gain", "* gain\n", 10).log
    assert log.strip() == f"root {spice.ROOT}"
    assert os.path.isfile(os.path.join(spice.ROOT, "benches", "rx_static.inc"))


def test_a_failed_operating_point_is_no_stopped_step(tmp_path, monkeypatch):
    log = GOOD + ("Error: Transient op failed, timestep too small\n"
                  "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with xrx.xbias.xqrf\n")
    folder = fake_ngspice(tmp_path, monkeypatch, log)
    with pytest.raises(spice.SpiceError, match="operating point failed") as raised:
        spice.run(folder, "linearity", "* linearity\n", 10)
    assert not isinstance(raised.value, spice.Stopped)
