"""The rectifier's well junctions, which signoff's benches carry as capacitance alone."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice"
FAST_HOT = [("cornerMOSlv", "mos_ff"), ("cornerRES", "res_bcs"), ("cornerCAP", "cap_bcs"), ("cornerDIO", "dio_ff")]
WELL_LINE = re.compile(r"^(XW\d+)\s+(\S+)\s+gnd\s+cparasitic\b.*$", re.M | re.I)
WELLS = " ".join(f"w{number}" for number in range(1, 7))


def with_kit_wells(text):
    """The wells cell with each stand-in replaced by the kit's ddnwpsub of the drawn well."""
    size = re.search(r"(\d+(?:\.\d+)?) um x (\d+(?:\.\d+)?) um well", text)
    assert size, "the wells cell names no well size"
    width, length = size.groups()
    replaced, count = WELL_LINE.subn(rf"\1 \2 gnd ddnwpsub w={width}u l={length}u", text)
    assert count == 6, f"{count} well stand-ins, not 6"
    return replaced


def leakage_na(folder, wells):
    (folder / ".spiceinit").write_text("".join(f"osdi '{path}'\n" for path in sorted((KIT / "osdi").glob("*.osdi"))))
    (folder / "wells.spice").write_text(wells)
    lines = ["leakage with and without well junctions"]
    lines += [f".lib {KIT}/models/{name}.lib {section}" for name, section in FAST_HOT]
    lines += [".temp 85", f".include {ROOT}/benches/sources.spice", f".include {ROOT}/cells/lmatch.spice",
              f".include {ROOT}/cells/rectifier.spice", f".include {folder}/wells.spice",
              "Xsource rf 0 rfsource vpk=0", "Xmatch rf rfin 0 lmatch", f"Xrect rfin store {WELLS} 0 rectifier",
              f"Xwells {WELLS} 0 wells", "Vstore store 0 1.2",
              ".control", "op", "echo \"ileak = $&i(vstore)\"", ".endc", ".end"]
    (folder / "leak.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "leak.sp"], capture_output=True, text=True, cwd=folder, timeout=300,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2"))
    found = re.search(r"^ileak = (\S+)", result.stdout, re.M)
    assert result.returncode == 0 and found, result.stdout[-1500:] + result.stderr[-1500:]
    return -float(found[1]) * 1e9


def test_well_junctions_add_little_leakage(tmp_path):
    text = (ROOT / "cells/wells.spice").read_text()
    plain = tmp_path / "plain"
    kit = tmp_path / "kit"
    plain.mkdir()
    kit.mkdir()
    without = leakage_na(plain, text)
    with_wells = leakage_na(kit, with_kit_wells(text))
    assert without > 0
    assert with_wells - without < 1.0, f"{with_wells:.3f} nA with the kit's wells against {without:.3f} nA"


def test_stand_in_replacement_reads_the_well_size():
    text = "* one 8.6 um x 7.7 um well a diode\n" + "".join(f"XW{n} w{n} gnd cparasitic c=26f\n" for n in range(1, 7))
    assert "XW1 w1 gnd ddnwpsub w=8.6u l=7.7u" in with_kit_wells(text)
    assert "XW6 w6 gnd ddnwpsub w=8.6u l=7.7u" in with_kit_wells(text)
    with pytest.raises(AssertionError):
        with_kit_wells(text.replace("8.6 um x 7.7 um", "an unsized"))
    with pytest.raises(AssertionError):
        with_kit_wells(text.replace("XW6 w6 gnd cparasitic c=26f\n", ""))
