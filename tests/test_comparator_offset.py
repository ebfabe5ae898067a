import os
import stat
from pathlib import Path

import pytest

from benches import comparator_offset as bench

LOG = """\
Circuit: * Comparator decision at one differential input
logic_rail          =  1.200000e+00
enabled_at          =  2.250000e-10
decision            =  {decision}
decided_at          =  2.575000e-09
"""


def synthetic(offset, polarity=1, history=0.0, delay=2e-9):
    """A comparator that decides 1 above its trip point, shifted by history when it holds a 1."""
    calls = []

    def decide(differential, held):
        calls.append((differential, held))
        trip = offset + (history if held else 0.0)
        return (1 if polarity * (differential - trip) > 0 else 0), delay
    decide.calls = calls
    return decide


def quiet(line):
    pass


# search against comparators of known offset

@pytest.mark.parametrize("offset", [2.37e-3, -3.81e-3, 0.4e-3, -11.2e-3])
def test_search_finds_a_known_offset_of_either_sign(offset):
    found, delay = bench.trip_point(synthetic(offset), report=quiet)
    assert found == pytest.approx(offset, abs=bench.SPAN / 2**bench.STEPS)
    assert delay == pytest.approx(2e-9)


def test_search_holds_the_previous_decision_and_closes_against_the_opposite_one():
    decide = synthetic(1.1e-3)
    bench.trip_point(decide, report=quiet)
    steps = decide.calls[:bench.STEPS]
    assert steps[0][1] == 0
    for (before, _), (_, held) in zip(steps, steps[1:]):
        assert held == (1 if before > 1.1e-3 else 0)
    closing = decide.calls[bench.STEPS:]
    assert [held for _, held in closing] == [0, 1, 0, 1]
    assert all(level < 1.1e-3 for level, _ in closing[:2]) and all(level > 1.1e-3 for level, _ in closing[2:])


def test_search_reports_the_slower_closing_decision():
    times = iter([1e-9] * bench.STEPS + [None, 2.9e-9, 1.7e-9, None])

    def decide(differential, held):
        return (1 if differential > -2e-3 else 0), next(times)
    assert bench.trip_point(decide, report=quiet)[1] == pytest.approx(2.9e-9)


def test_search_refuses_a_decision_of_the_wrong_sign():
    with pytest.raises(bench.OffsetError):
        bench.trip_point(synthetic(1.5e-3, polarity=-1), report=quiet)


def test_search_refuses_a_trip_point_outside_its_span():
    with pytest.raises(bench.OffsetError, match="outside"):
        bench.trip_point(synthetic(20e-3), report=quiet)
    with pytest.raises(bench.OffsetError, match="outside"):
        bench.trip_point(synthetic(-20e-3), report=quiet)


@pytest.mark.parametrize("history", [2.5e-3, -2.5e-3])
def test_search_refuses_a_decision_that_follows_the_held_one(history):
    with pytest.raises(bench.OffsetError, match="held"):
        bench.trip_point(synthetic(0.3e-3, history=history), report=quiet)


def test_search_refuses_an_undecided_closing_decision():
    def decide(differential, held):
        return (None if abs(differential - 1e-3) > 0.9e-3 else 1 if differential > 1e-3 else 0), 2e-9
    with pytest.raises(bench.OffsetError):
        bench.trip_point(decide, report=quiet)


# decks and logs

def test_deck_puts_the_positive_input_on_inp_and_holds_the_latch():
    text = bench.deck("head.spice", "cells.spice", 0.9, 2e-3, 1)
    assert "vinp inp_src 0 0.901\n" in text
    assert "vinn inn_src 0 0.899\n" in text
    assert ".ic v(xcmp.q)={vdd}" in text
    assert ".ic v(xcmp.q)=0" in bench.deck("head.spice", "cells.spice", 0.9, -2e-3, 0)


def test_alone_the_comparator_is_clocked_from_a_source_and_read_at_its_output():
    text = bench.deck("head.spice", "cells.spice", 0.9, -2e-3, 1, alone=2.25)
    assert "vinp inp_src 0 0.899\n" in text
    assert "vinn inn_src 0 0.901\n" in text
    assert "xcmp inp inn clk dec vdda 0 comparator" in text
    assert f"vclk clk 0 pwl(0 0 {bench.ENABLE_AT + 0.3e-9:g} 0 {bench.ENABLE_AT + 0.6e-9:g} {{vdd}})" in text
    assert ".ic v(xcmp.q)={vdd}" in text
    assert "meas tran decision find v(dec) at=" in text
    assert "logic_rail find v(vdda)" in text
    assert "when v(clk)=1.125 rise=1" in text
    assert "when v(dec)=1.125 cross=1" in text
    instances = [line.split()[-1] for line in text.splitlines() if line.startswith("x")]
    assert instances == ["comparator"]
    assert "vddd" not in text


@pytest.mark.parametrize("text", ["", "2.5V", "0.5", "nan"])
def test_a_missing_or_garbled_rail_fails(text):
    with pytest.raises(bench.OffsetError):
        bench.rail(text)


def test_alone_and_macro_draws_exclude_each_other(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    monkeypatch.setenv("SIGNOFF_HEADER", "head.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main(["--alone", "--macro-draws"]) == 1
    assert "exclude each other" in capsys.readouterr().err


@pytest.mark.parametrize("level,decision", [(1.19, 1), (0.01, 0), (0.6, None)])
def test_decision_is_read_against_the_logic_rail(level, decision):
    found, delay = bench.read_decision(LOG.format(decision=f"{level:e}"))
    assert found == decision
    assert delay == pytest.approx(2.35e-9)


def test_a_decision_without_a_moving_output_has_no_delay():
    log = LOG.format(decision="1.0e-03").replace("decided_at          =  2.575000e-09\n",
                                               " meas tran decided_at when v(dec)=0.6 cross=1 failed!\n")
    assert bench.read_decision(log) == (0, None)


def test_a_garbled_or_missing_decision_fails():
    with pytest.raises(bench.OffsetError):
        bench.read_decision(LOG.format(decision="1.2O0e+00"))
    with pytest.raises(bench.OffsetError):
        bench.read_decision(LOG.format(decision="1.0").replace("logic_rail", "logic"))
    with pytest.raises(bench.OffsetError):
        bench.read_decision("")
    with pytest.raises(bench.OffsetError):
        bench.read_decision(LOG.format(decision="1.0") + " meas tran decision find v(dec) at=5.19e-09 failed!\n")


def fake_ngspice(tmp_path, monkeypatch, log):
    program = tmp_path / "bin" / "ngspice"
    program.parent.mkdir(exist_ok=True)
    program.write_text(f"#!/bin/sh\ncat <<'END'\n{log}END\n")
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{program.parent}{os.pathsep}{os.environ['PATH']}")
    return bench.Comparator(str(tmp_path), "head.spice", "cells.spice", 0.9)


def test_a_run_reads_its_log_and_keeps_it(tmp_path, monkeypatch):
    comparator = fake_ngspice(tmp_path, monkeypatch, LOG.format(decision="1.2"))
    assert comparator(1e-3) == (1, pytest.approx(2.35e-9))
    assert (tmp_path / "cmp_01.log").read_text().startswith("Circuit")
    assert "vinp inp_src 0 0.9005" in (tmp_path / "cmp_01.sp").read_text()


def test_a_run_whose_ngspice_complains_fails(tmp_path, monkeypatch):
    log = LOG.format(decision="1.2") + "Error: no such vector decision\n"
    with pytest.raises(bench.OffsetError, match="ngspice failed"):
        fake_ngspice(tmp_path, monkeypatch, log)(1e-3)
    log = LOG.format(decision="1.2") + "doAnalyses: TRAN:  Timestep too small\n"
    with pytest.raises(bench.OffsetError, match="stopped on its time step"):
        fake_ngspice(tmp_path, monkeypatch, log)(1e-3)


def test_a_run_with_an_empty_log_fails(tmp_path, monkeypatch):
    with pytest.raises(bench.OffsetError):
        fake_ngspice(tmp_path, monkeypatch, "")(1e-3)


# mismatch samples

HEADER = """\
* typ
.lib /pdk/models/cornerMOSlv.lib mos_tt
.lib /pdk/models/cornerMOShv.lib mos_tt
.lib /pdk/models/cornerRES.lib res_typ
.lib /pdk/models/cornerCAP.lib cap_typ
.lib /pdk/models/cornerHBT.lib hbt_typ
.lib /pdk/models/cornerDIO.lib dio_tt
.option seed=1 method=gear
.temp 27
"""


def test_mismatch_header_draws_every_corner_library_at_the_seed():
    text = bench.mismatch_header(HEADER, 4)
    for section in ("mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch", "hbt_typ_mismatch"):
        assert section in text
    assert "cornerDIO.lib dio_tt\n" in text
    assert text.count("mos_tt_mismatch") == 2
    assert ".option seed=4 method=gear" in text
    assert bench.mismatch_header(text, 4) == text


def test_mismatch_header_without_corner_libraries_fails():
    with pytest.raises(bench.OffsetError):
        bench.mismatch_header(".option seed=1\n.temp 27\n", 2)


def test_common_mode_of_an_unknown_corner_fails():
    assert bench.common_mode("fast") > bench.common_mode("typ") > bench.common_mode("slow")
    with pytest.raises(bench.OffsetError):
        bench.common_mode("hot")


# mismatch drawn as the macro draws it

MACRO = """\
.subckt mosprism_rx VDDA VSS INP INN OUT
+ CLK
xsw en VDDA VDDA sw VSS power_switch
xcap sw VSS cap_cmim w=58u
+ l=58u
rwire sw VSS 1k
xcmp INP INN CLK dec sw VSS comparator
xlsd dec OUT VDDA VSS ls_down
.ends mosprism_rx
"""


def test_macro_ahead_grounds_every_instance_before_the_comparator_in_order():
    text = bench.macro_ahead(MACRO, root="/project")
    lines = [line for line in text.splitlines() if line.startswith("x")]
    assert lines == ["xsw 0 0 0 0 0 power_switch", "xcap 0 0 cap_cmim w=58u l=58u"]
    assert ".include /project/ip/lna.spice" in text


def test_macro_ahead_refuses_a_macro_without_its_comparator():
    with pytest.raises(bench.OffsetError):
        bench.macro_ahead(MACRO.replace("comparator", "buffer"))
    with pytest.raises(bench.OffsetError):
        bench.macro_ahead("* empty\n")


def test_macro_ahead_matches_the_macro_of_this_project():
    text = bench.macro_ahead(Path(bench.MACRO).read_text())
    names = [line.split()[0] for line in text.splitlines() if line.startswith("x")]
    assert names[0] == "xsw" and "xbuf" in names and "xcmp" not in names


def test_deck_puts_the_comparator_first_and_the_macro_ahead_of_it():
    text = bench.deck("head.spice", "cells.spice", 0.9, 0.0, 0, ahead="xsw 0 0 0 0 0 power_switch\n")
    assert text.index("xsw 0") < text.index("xcmp ") < text.index("xbck ") < text.index("xlsu ")


def test_the_decision_is_read_where_the_harness_search_takes_it():
    text = ".param t_logic=1n t_dec_lead=0.5n\n"
    assert bench.sample_time(text) == pytest.approx(bench.ENABLE_AT + 3.5e-9)
    assert bench.sample_time(".param t_dec_lead=0.2n t_logic=0.7n\n") == pytest.approx(bench.ENABLE_AT + 4.1e-9)
    with pytest.raises(bench.wake.WakeError, match="t_dec_lead"):
        bench.sample_time(".param t_logic=1n\n")
    assert bench.ENABLE_AT < bench.SAMPLE_AT < bench.ENABLE_AT + bench.CYCLE
