# Macro as a user includes it

import os
import re
import shutil
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Levels that hold other cells. Every other netlist under ip/ is a leaf.
LEVELS = ("lna.spice", "mosprism_rx.spice")

INSTANCE = """\
xrx vdda vddd 0 rfin loip loin loqp loqn ibias outp outn
+ logic_hi logic_lo logic_hi logic_lo logic_lo logic_lo logic_lo logic_lo logic_hi dec mosprism_rx
vdda vdda 0 2.5
vddd vddd 0 1.2
vlogic_hi logic_hi 0 1.2
vlogic_lo logic_lo 0 0
vibsup ibsup 0 5
iibias ibsup ibias 100u
ribias ibsup ibias 1meg
rrf rfin 0 50
rloip loip 0 50
rloin loin 0 50
rloqp loqp 0 50
rloqn loqn 0 50
rload outp outn 1k

.control
set num_threads=1
op
print v(xrx.vdda_sw) v(outp) v(outn)
.endc
.end
"""


def readme_includes():
    """The model and netlist lines of the README's section on including the macro."""
    text = (ROOT / "README.md").read_text()
    section = re.search(r"^## Including the macro\n(.*?)(?=^## )", text, re.M | re.S)
    assert section, "README.md has no section 'Including the macro'"
    block = re.search(r"^```\n(.*?)^```", section.group(1), re.M | re.S)
    assert block, "the section 'Including the macro' has no code block"
    return [line for line in block.group(1).splitlines() if line.startswith((".lib", ".include"))]


def kit_root():
    pdk_root = os.environ.get("PDK_ROOT", "")
    assert pdk_root, "PDK_ROOT is not set"
    kit = Path(pdk_root) / "ihp-sg13g2"
    assert (kit / "libs.tech" / "ngspice" / ".spiceinit").is_file(), f"no ngspice set-up under {kit}"
    return kit


def test_readme_includes_every_leaf():
    lines = readme_includes()
    named = {Path(line.split()[1]).name for line in lines if line.startswith(".include ip/")}
    leaves = {path.name for path in (ROOT / "ip").glob("*.spice") if path.name not in LEVELS}
    assert leaves - named == set(), f"README misses {sorted(leaves - named)}"
    assert "lna.spice" not in named, "mosprism_rx.spice includes lna.spice itself"
    assert lines[-1] == ".include ip/mosprism_rx.spice"


def test_plain_deck_finds_every_cell_and_converges(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    kit = kit_root()

    # write the deck and the kit's ngspice set-up into an empty folder
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", tmp_path / ".spiceinit")
    includes = [line.replace(" ip/", f" {ROOT}/ip/", 1) for line in readme_includes()]
    deck = tmp_path / "user.sp"
    deck.write_text("* Mosprism macro in a plain deck\n" + "\n".join(includes) + "\n\n" + INSTANCE)

    # run the operating point
    print(f"running ngspice on {deck}")
    started = time.monotonic()
    environment = dict(os.environ, PDK_ROOT=str(kit.parent), PDK=kit.name)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    print(f"ngspice took {time.monotonic() - started:.0f} s")
    (tmp_path / "user.log").write_text(output)

    # check for errors and a powered rail
    errors = [line for line in output.splitlines() if re.search(r"error|unknown subckt|could not find", line, re.I)]
    assert not errors, "\n".join(errors[:10])
    assert result.returncode == 0, output[-2000:]
    rail = re.search(r"^v\(xrx\.vdda_sw\)\s*=\s*(\S+)", output, re.M)
    assert rail, f"no operating point in the log:\n{output[-2000:]}"
    assert 2.0 < float(rail.group(1)) <= 2.5, f"switched rail at {rail.group(1)} V"
    for side in ("outp", "outn"):
        level = re.search(rf"^v\({side}\)\s*=\s*(\S+)", output, re.M)
        assert level and 0.5 < float(level.group(1)) < 2.5, f"{side} not biased"
