#!/usr/bin/env python3
"""Routed logic power from the flow's final report."""

import re
import sys

CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


def power_part(text):
    """The report_power part of the final report, up to the next rule of equals signs."""
    match = re.search(r"^\S*\s*report_power\s*$(.*?)(?=^={20,}|\Z)", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise ReportError("the report has no report_power part")
    return match.group(1)


def total_watts(text, corner):
    """Total power in W of one corner's table in the report_power part."""
    sections = re.split(r"^Corner:\s*", power_part(text), flags=re.MULTILINE)
    found = [section for section in sections[1:] if section.split(maxsplit=1)[0] == corner]
    if len(found) != 1:
        raise ReportError(f"the report has {len(found)} power tables for the {corner} corner")
    for line in found[0].splitlines():
        fields = line.split()
        if fields and fields[0] == "Total":
            if len(fields) < 5:
                raise ReportError(f"{corner}: short Total line {line.strip()!r}")
            try:
                return float(fields[4])
            except ValueError:
                raise ReportError(f"{corner}: total power {fields[4]!r} is not a number") from None
    raise ReportError(f"{corner}: the power table has no Total line")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: flow_power.py FINAL_REPORT", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as handle:
            text = handle.read()
        figures = {corner: total_watts(text, corner) for corner in CORNERS}
    except (OSError, ReportError) as error:
        print(f"flow_power: {error}", file=sys.stderr)
        return 1
    for corner, watts in figures.items():
        print(f"logic_power_{corner}_mw = {watts * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
