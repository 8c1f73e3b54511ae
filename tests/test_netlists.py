import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["lmatch", "rectifier", "wells", "storage", "divider", "ota", "shunt", "pgood", "bias"]
MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice"
LIBRARIES = [("cornerMOSlv", "mos_tt"), ("cornerRES", "res_typ"), ("cornerCAP", "cap_typ"), ("cornerDIO", "dio_tt")]


def ports(cell):
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    found = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
    assert found, f"{cell}: no .subckt line"
    return found[1].split()


def expand(tmp_path):
    """The flat netlist of every cell, one instance each, as ngspice expands it."""
    (tmp_path / ".spiceinit").write_text(
        "".join(f"osdi '{path}'\n" for path in sorted((MODELS / "osdi").glob("*.osdi"))))
    lines = ["expansion of every cell"]
    lines += [f".lib {MODELS}/models/{name}.lib {section}" for name, section in LIBRARIES]
    lines += [f".include {ROOT}/cells/{cell}.spice" for cell in CELLS]
    for cell in CELLS:
        lines.append(f"X{cell} " + " ".join(f"{cell}_{port}" for port in ports(cell)) + f" {cell}")
    lines += ["Vground gnd_ref 0 0", ".control", "listing expand", ".endc", ".end"]
    deck = tmp_path / "expand.sp"
    deck.write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, env=environment, timeout=300)
    # ngspice exits 1 here only because the deck runs no analysis
    errors = [line for line in result.stderr.splitlines()
              if line.startswith("Error") and "incomplete or empty netlist" not in line]
    assert not errors and "Circuit: expansion of every cell" in result.stdout, result.stderr[-2000:]
    return result.stdout


@pytest.fixture(scope="module")
def listing(tmp_path_factory):
    return expand(tmp_path_factory.mktemp("expand"))


def test_every_mos_has_junction_areas(listing):
    devices = [line for line in listing.splitlines() if re.search(r":\s*n\.\S+nsg13_", line)]
    assert devices, "no MOS device in the expanded netlist"
    for line in devices:
        for name in ("as", "ad", "ps", "pd"):
            value = re.search(rf"\s{name}=\s*(\S+)", line)
            assert value and float(value[1]) > 0, f"{name} missing or zero: {line.split()[2]}"


def test_no_multiplier_on_own_subcircuits():
    for cell in CELLS + ["harvester"]:
        for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
            words = line.split()
            if words and words[0][0] in "xX":
                own = words[-1] in CELLS or any(word in CELLS for word in words[1:])
                if own:
                    assert not re.search(r"\bm\s*=", line, re.I), f"{cell}: {line}"


def test_divider_is_its_generators_output():
    """cells/divider.spice is typed out by cells/divider.py, and must be what the script types now."""
    done = subprocess.run(
        ["python3", "-c", "import runpy; print(runpy.run_path('cells/divider.py', run_name='lib')['netlist'](), end='')"],
        cwd=ROOT, capture_output=True, text=True, check=True)
    assert done.stdout == (ROOT / "cells" / "divider.spice").read_text()
