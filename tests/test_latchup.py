"""Tests of the latch-up tie reach check (scripts/latchup.py) and its figure on the drawn cells."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
# the drawn leaves, as the Makefile lists them for make layout
DRAWN = re.search(r"^DRAWN := (.+)$", (ROOT / "Makefile").read_text(), re.M).group(1).split()


def python():
    # the check and the cases need the klayout module, which $PYTHON_EXE carries
    executable = os.environ.get("PYTHON_EXE")
    assert executable, "PYTHON_EXE is not set"
    return executable


def run(*args):
    return subprocess.run([python(), str(ROOT / "scripts" / "latchup.py"), *map(str, args)],
                          capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("latchup")
    subprocess.run([python(), str(ROOT / "tests" / "cases" / "latchup_cases.py"), str(folder)],
                   check=True, timeout=120)
    return folder


def farthest(output, cell):
    match = re.search(rf"^{cell}: LU\.b farthest N\+Activ from a tie ([0-9.]+) um", output, re.M)
    assert match, output
    return float(match.group(1))


@pytest.mark.parametrize("case,distance,status", [
    ("bar_19p5", 19.5, 0),
    ("bar_21", 21.0, 1),
    ("diagonal_21p21", 21.21, 1),
    ("pair_near_first_21", 21.0, 1),
    ("pair_far_first_21", 21.0, 1),
    ("tie_in_nwell_24", 24.0, 1),
])
def test_farthest_part_of_known_layouts(cases, case, distance, status):
    result = run(cases / f"{case}.gds")
    assert result.returncode == status, result.stdout + result.stderr
    assert farthest(result.stdout, case) == pytest.approx(distance, abs=0.04)


def test_part_beyond_reach_is_placed(cases):
    # the bar's last 1 um, from x = 21 to 22, is beyond 20 um
    result = run(cases / "bar_21.gds")
    assert "bar_21: LU.b beyond 20 um at (21.5, 0.5)" in result.stdout


def test_limit_moves_the_verdict(cases):
    assert run("--limit", "19", cases / "bar_19p5.gds").returncode == 1
    assert run("--limit", "22", cases / "bar_21.gds").returncode == 0


def test_nwell_devices_are_not_counted(cases):
    result = run(cases / "in_nwell_5.gds")
    assert result.returncode == 0, result.stdout
    assert farthest(result.stdout, "in_nwell_5") == pytest.approx(5.0, abs=0.04)


def test_no_tie_fails(cases):
    result = run(cases / "no_tie.gds")
    assert result.returncode == 1
    assert "no_tie: LU.b farthest N+Activ from a tie no tie" in result.stdout


def test_tie_alone_has_nothing_to_reach(cases):
    result = run(cases / "tie_only.gds")
    assert result.returncode == 0
    assert "tie_only: LU.b no N+Activ in PWell" in result.stdout


def test_a_failing_cell_fails_in_either_order(cases):
    for order in ((cases / "bar_19p5.gds", cases / "bar_21.gds"),
                  (cases / "bar_21.gds", cases / "bar_19p5.gds")):
        result = run(*order)
        assert result.returncode == 1
        assert "bar_19p5: LU.b farthest" in result.stdout and "bar_21: LU.b farthest" in result.stdout


def test_missing_garbled_and_empty_inputs_fail(cases, tmp_path):
    assert run(tmp_path / "absent.gds").returncode == 2
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    assert run(garbled).returncode == 2
    assert run(cases / "no_activ.gds").returncode == 2
    assert run("--limit", "0", cases / "bar_19p5.gds").returncode == 2


def test_makefile_lists_the_six_drawn_leaves():
    assert sorted(DRAWN) == ["buffer", "comparator", "lna_amp", "lna_feedback", "mixer", "trim_dac"]


@pytest.mark.parametrize("cell", DRAWN)
def test_drawn_cell_keeps_every_n_activ_part_within_reach_of_a_tie(cell):
    # make layout draws build/gds first; a missing GDS fails here
    result = run(ROOT / "build" / "gds" / f"{cell}.gds")
    sys.stdout.write(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
