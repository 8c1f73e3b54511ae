import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"

# clamp current and the kit's Metal2 density (JMAXM2, 2 mA/um)
CLAMP_MA = 0.78
METAL2_MA_PER_UM = 2.0


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    folder = tmp_path_factory.mktemp("shunt_layout")
    environment = dict(os.environ, KLAYOUT_PATH=str(KIT / "libs.tech/klayout"))
    result = subprocess.run([klayout, "-zz", "-r", str(ROOT / "layout/shunt.py")], cwd=folder,
                            env=environment, capture_output=True, text=True, timeout=120)
    gds = folder / "build/gds/shunt.gds"
    assert result.returncode == 0 and gds.is_file(), result.stdout[-2000:] + result.stderr[-2000:]

    import klayout.db as db
    loaded = db.Layout()
    loaded.read(str(gds))
    return loaded


def labels(layout, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return {}
    found = {}
    for shape in layout.top_cell().each_shape(index):
        if shape.is_text():
            found[shape.text_string] = shape.dtext.x, shape.dtext.y
    return found


def test_one_top_cell_named_shunt(layout):
    assert [cell.name for cell in layout.top_cells()] == ["shunt"]


def test_every_port_labelled_on_a_pin_over_its_metal(layout):
    ports = {**labels(layout, 8, 2), **labels(layout, 10, 2)}
    assert sorted(ports) == ["gate", "gnd", "store"]
    import klayout.db as db
    for name, layer in (("gnd", 8), ("gate", 10), ("store", 10)):
        x, y = ports[name]
        metal = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(layer, 0)))
        point = db.Box(round(x / layout.dbu) - 1, round(y / layout.dbu) - 1, round(x / layout.dbu) + 1, round(y / layout.dbu) + 1)
        assert not (metal & db.Region(point)).is_empty(), f"{name} label is not on its metal"


def test_store_metal_carries_the_clamp_current(layout):
    import klayout.db as db
    x, y = labels(layout, 10, 2)["store"]
    metal = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(10, 0))).merged()
    under = [polygon.bbox() for polygon in metal.each() if polygon.bbox().contains(db.Point(round(x / layout.dbu), round(y / layout.dbu)))]
    assert under, "no Metal2 under the store label"
    width = min(under[0].width(), under[0].height()) * layout.dbu
    assert width * METAL2_MA_PER_UM >= CLAMP_MA
