import re
from pathlib import Path

import pytest

IP = Path(__file__).resolve().parents[1] / "ip"
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def value(text):
    match = re.fullmatch(r"([0-9.]+(?:e[+-]?[0-9]+)?)([a-z]?)", text.lower())
    assert match, f"not a number: {text}"
    return float(match.group(1)) * SCALE[match.group(2)]


def mos_lines():
    for path in sorted(IP.glob("*.spice")):
        for number, line in enumerate(path.read_text().splitlines(), 1):
            if re.match(r"^x\S+\s", line, re.I) and re.search(r"\bsg13_(lv|hv)_[np]mos\b", line):
                yield f"{path.name}:{number}", line


def parameters(line):
    return {key.lower(): value(text) for key, text in re.findall(r"\b(\w+)=(\S+)", line)}


def test_netlists_hold_mos_devices():
    assert len(list(mos_lines())) > 50


@pytest.mark.parametrize("place,line", list(mos_lines()))
def test_every_mos_has_junction_areas_of_its_width(place, line):
    given = parameters(line)
    for key in ("w", "l", "as", "ad", "ps", "pd"):
        assert key in given, f"{place}: no {key}"
    fingers = given.get("ng", 1)
    finger_width = given["w"] / fingers
    # one diffusion strip per finger and side is 0.19 to 0.68 um long in the kit's layouts
    for key in ("as", "ad"):
        depth = given[key] / given["w"]
        assert 0.1e-6 <= depth <= 1.0e-6, f"{place}: {key} is {depth * 1e6:.3g} um deep for its width"
    for key in ("ps", "pd"):
        assert given[key] >= finger_width, f"{place}: {key} shorter than one finger"
        assert given[key] <= 4 * given["w"] + 10e-6, f"{place}: {key} too long for its width"
