"""Routed logic power read from the flow's final report."""

from pathlib import Path

import pytest

from scripts import flow_power

ROOT = Path(__file__).resolve().parents[1]

REPORT = (ROOT / "tests" / "cases" / "flow_power_report.txt").read_text()


def test_each_corner_reads_its_own_total():
    assert flow_power.total_watts(REPORT, "slow") == pytest.approx(2.01e-4)
    assert flow_power.total_watts(REPORT, "fast") == pytest.approx(4.02e-4)


def test_corner_order_in_the_report_does_not_matter():
    head, tables = REPORT.split("Corner: slow")
    slow, fast = tables.split("Corner: fast")
    swapped = head + "Corner: fast" + fast + "Corner: slow" + slow
    assert flow_power.total_watts(swapped, "slow") == pytest.approx(2.01e-4)
    assert flow_power.total_watts(swapped, "fast") == pytest.approx(4.02e-4)


def test_main_prints_milliwatts(tmp_path, capsys):
    path = tmp_path / "6_finish.rpt"
    path.write_text(REPORT)
    assert flow_power.main([str(path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["logic_power_slow_mw = 0.201", "logic_power_fast_mw = 0.402"]


def test_tables_of_other_reports_are_left_out():
    timing = "report_checks\n------\nCorner: slow\nTotal 1 2 3 9.99e-01\n" + "=" * 40 + "\n"
    assert flow_power.total_watts(timing + REPORT, "slow") == pytest.approx(2.01e-4)
    with pytest.raises(flow_power.ReportError, match="no report_power"):
        flow_power.total_watts(timing, "slow")


def test_a_missing_corner_garbled_total_or_missing_file_fails(tmp_path):
    with pytest.raises(flow_power.ReportError, match="0 power tables for the fast"):
        flow_power.total_watts(REPORT.split("Corner: fast")[0], "fast")
    with pytest.raises(flow_power.ReportError, match="not a number"):
        flow_power.total_watts(REPORT.replace("4.02e-04", "4.O2e-04"), "fast")
    with pytest.raises(flow_power.ReportError, match="no Total"):
        flow_power.total_watts(REPORT.replace("Total  ", "Totl  "), "slow")
    assert flow_power.main([str(tmp_path / "none.rpt")]) == 1
