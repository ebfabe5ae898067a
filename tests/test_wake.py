"""Wake-up bench measures."""

import os
import re

import pytest

from benches import spice, wake

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# code 37 = 100101 at a 1.08 V logic rail
LOG = """\
No. of Data Rows : 5147
compare_at          =  4.850010e-08
before              =  1.094970e-03 from=  4.603000e-08 to=  4.850010e-08
done_at             =  1.035870e-07
residual            =  -1.110450e-03 from=  1.055870e-07 to=  1.080000e-07
logic_rail          =  1.080000e+00
code0               =  1.080000e+00
code1               =  1.230000e-06
code2               =  1.079000e+00
code3               =  -2.000000e-06
code4               =  0.000000e+00
code5               =  1.080000e+00
"""


def test_read_measures_takes_the_measures_with_their_signs_and_the_code():
    found = wake.read_measures(LOG)
    assert found == {"before": pytest.approx(1.09497e-3), "residual": pytest.approx(-1.11045e-3),
                     "done_at": pytest.approx(103.587e-9), "code": 37}


def test_read_measures_reads_the_code_from_its_top_bit_down():
    def with_bits(high):
        text = LOG
        for bit in range(6):
            value = "1.080000e+00" if bit in high else "0.000000e+00"
            text = re.sub(rf"^code{bit}\s*=.*$", f"code{bit}               =  {value}", text, flags=re.MULTILINE)
        return text

    assert wake.read_measures(with_bits({0}))["code"] == 1
    assert wake.read_measures(with_bits({5}))["code"] == 32
    assert wake.read_measures(with_bits({4, 1}))["code"] == 18


def test_read_measures_refuses_a_missing_or_garbled_measure():
    with pytest.raises(wake.WakeError, match="no done_at"):
        wake.read_measures(LOG.replace("done_at ", "done_late "))
    with pytest.raises(wake.WakeError, match="not a number"):
        wake.read_measures(LOG.replace("-1.110450e-03", "failed"))
    with pytest.raises(wake.WakeError, match="no code3"):
        wake.read_measures(LOG.replace("code3 ", "cod3 "))
    with pytest.raises(wake.WakeError, match="logic rail"):
        wake.read_measures(LOG.replace("logic_rail          =  1.080000e+00", "logic_rail = 0"))


def test_worst_takes_magnitudes_and_enable_time_in_either_order():
    early = {"before": -4.0e-3, "residual": 0.5e-3, "done_at": 102.5e-9,
             "vce": (1.31, "mixer_q_quad_1", 45e-9, 2.9e9)}
    late = {"before": 1.0e-3, "residual": -2.0e-3, "done_at": 102.6e-9,
            "vce": (1.42, "buffer_p", 60e-9, 9.1e9)}
    for halves in ([early, late], [late, early]):
        figures = wake.worst(halves)
        assert figures["offset_before_trim_mv"] == pytest.approx(4.0)
        assert figures["residual_offset_mv"] == pytest.approx(2.0)
        assert figures["cal_done_ns"] == pytest.approx(102.6)
        assert figures["vce_max_v"] == pytest.approx(1.42)
        assert wake.stress_note(halves) == "highest npn VCE: 1.42 V, buffer_p at 60.00 ns after EN, f_lo 9.1e+09"


def test_settle_cycles_come_from_the_rtl():
    assert wake.settle_cycles("    localparam int SETTLE_CYCLES = 8;\n") == 8
    assert wake.settle_cycles("localparam  int  SETTLE_CYCLES=11 ;") == 11
    with pytest.raises(wake.WakeError, match="SETTLE_CYCLES"):
        wake.settle_cycles("localparam int WAIT = 8;")
    with pytest.raises(wake.WakeError, match="SETTLE_CYCLES"):
        wake.settle_cycles("localparam int SETTLE_CYCLES = 8;\nlocalparam int SETTLE_CYCLES = 9;")


def test_settle_cycles_of_the_project_rtl():
    with open(wake.RTL) as handle:
        assert wake.settle_cycles(handle.read()) >= 1


def test_done_time_follows_the_clock_count():
    # EN half a period ahead of edge 1, CAL_DONE on edge wait + 13
    assert wake.done_after_enable(8, 0) == pytest.approx(102.5e-9)
    assert wake.done_after_enable(10, 0) == pytest.approx(112.5e-9)
    assert wake.done_after_enable(9, 0) - wake.done_after_enable(8, 0) == pytest.approx(5e-9)
    assert wake.done_after_enable(9, 1e-9) == pytest.approx(108.5e-9)


def test_harness_delays_come_from_its_param_lines():
    text = ".param t_logic=1n t_dec_lead=0.5n\n"
    assert wake.harness_delay(text, "t_logic") == pytest.approx(1e-9)
    assert wake.harness_delay(text, "t_dec_lead") == pytest.approx(0.5e-9)
    swapped = "* x\n.param t_dec_lead=0.3n t_logic=0.75n\n"
    assert wake.harness_delay(swapped, "t_logic") == pytest.approx(0.75e-9)
    assert wake.harness_delay(swapped, "t_dec_lead") == pytest.approx(0.3e-9)
    with pytest.raises(wake.WakeError, match="t_logic"):
        wake.harness_delay(".param t_dec_lead=0.5n\n", "t_logic")
    with pytest.raises(wake.WakeError, match="t_logic"):
        wake.harness_delay(".param t_logic=1n\n.param t_logic=2n\n", "t_logic")
    with pytest.raises(wake.WakeError, match="t_logic"):
        wake.harness_delay("* .param t_logic=1n\n", "t_logic")
    with pytest.raises(wake.WakeError, match="t_logic"):
        wake.harness_delay(".param t_logic=1p\n", "t_logic")


def test_reference_and_unknown_corners_start_at_the_reference():
    for corner, reference in (("typ", True), ("slow", True), ("nocorner", False), ("", False)):
        steps = wake.steps_for(corner, reference)
        assert set(steps) == set(wake.LOS)
        assert all(tries == (wake.REFERENCE, wake.FINEST) for tries in steps.values())


def test_every_ladder_ends_on_the_finest_step_and_refines():
    for corner in wake.STEPS:
        for tries in wake.steps_for(corner, False).values():
            assert tries[-1] is wake.FINEST
            divisors = [step["divisor"] for step in tries]
            assert divisors == sorted(divisors)
            assert all(step["t_en"] in (1e-9, 5e-9) for step in tries)


def test_reference_is_the_fine_step_from_5_ns():
    assert wake.REFERENCE["divisor"] == wake.FINE["divisor"]
    assert wake.REFERENCE["trtol"] == wake.FINE["trtol"]
    assert (wake.REFERENCE["t_en"], wake.FINE["t_en"]) == (5e-9, 1e-9)
    assert wake.steps_for("typ", False)[9.1e9][0] is wake.COARSE
    assert wake.steps_for("typ", False)[9.1e9][1] is wake.FINE


def test_worst_of_nothing_fails():
    with pytest.raises(wake.WakeError):
        wake.worst([])


def test_deck_steps_off_the_lo_grid(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    text = wake.deck(9.1e9, wake.COARSE, 8)
    delay = wake.harness_delay(wake.harness(), "t_logic")
    t_stop = 1e-9 + 102.5e-9 + delay + 2e-9 + 27 / 9.1e9 + 0.1e-9
    assert f"tran 20p {t_stop:.6g} 0 {1 / (9.37 * 9.1e9):.6g}" in text
    assert "set xtrtol=14" in text
    assert "$ROOT" not in text
    assert "f_lo=9.1e+09" in text
    assert ".param t_en=1e-09 " in text
    assert "let periods = 27/9.1e+09" in text
    assert "echo npn mixer_q_quad_4: $&mixer_q_quad_4_peak V at $&mixer_q_quad_4_ns ns" in text
    assert "save v(xrx.xlna.xamp.emit2) v(xrx.xlna.xamp.coll)" in text
    reference = wake.deck(2.9e9, wake.REFERENCE, 10)
    assert ".param t_en=5e-09 " in reference
    assert "let periods = 27/2.9e+09" in reference
    assert f"tran 20p {5e-9 + 112.5e-9 + delay + 2e-9 + 27 / 2.9e9 + 0.1e-9:.6g} " in reference


def test_deck_needs_the_signoff_files(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(wake.WakeError, match="SIGNOFF_HEADER is not set"):
        wake.deck(2.9e9, wake.FINE, 8)


def test_stop_note_gives_the_time_in_the_bench_own_words():
    stopped = spice.Stopped("wake_lo9100_9.37_en1", 3.17564e-08, "/run/wake_lo9100_9.37_en1.log")
    note = wake.stop_note(stopped, 9.1e9, wake.COARSE)
    assert "stopped at 31.76 ns" in note
    assert "9.37" in note
    assert "wake_lo9100_9.37_en1.log" in note
    for phrase in ("Timestep too small", "aborted", "rror"):
        assert phrase not in note


def test_a_stopped_half_gives_way_and_a_failed_one_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "head.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    program = tmp_path / "bin" / "ngspice"
    program.parent.mkdir()
    monkeypatch.setenv("PATH", f"{program.parent}{os.pathsep}{os.environ['PATH']}")

    program.write_text("#!/bin/sh\necho 'doAnalyses: TRAN:  Timestep too small; time = 3.1e-08'\n")
    program.chmod(0o755)
    assert wake.run_half(str(tmp_path), 9.1e9, wake.COARSE, 8) is None

    program.write_text("#!/bin/sh\necho 'Error: no such vector residual'\n")
    with pytest.raises(wake.WakeError, match="ngspice failed"):
        wake.run_half(str(tmp_path), 9.1e9, wake.COARSE, 8)


def test_harness_calibration_time_follows_the_rtl_and_the_logic_delay():
    with open(os.path.join(ROOT, "benches", "rx_harness.inc")) as handle:
        text = handle.read()
    found = re.findall(r"^\.param t_cal=(\S+)n$", text, re.MULTILINE)
    assert len(found) == 1
    with open(wake.RTL) as handle:
        cycles = wake.settle_cycles(handle.read())
    assert float(found[0]) * 1e-9 == pytest.approx(wake.done_after_enable(cycles, wake.harness_delay(text, "t_logic")))
