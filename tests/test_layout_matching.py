import ast

from conftest import ROOT
from test_divider_layout import constants


def centroid(positions):
    return sum(positions) / len(positions)


def test_ota_pair_is_common_centroid():
    pairs = constants(ROOT / "layout" / "ota.py", ["PAIRS"])["PAIRS"]
    fingers = {"A": [], "B": []}
    for number, device in enumerate(pairs):
        fingers[device] += [2 * number + 1, 2 * number + 2]
    assert len(fingers["A"]) == 20 and len(fingers["B"]) == 22
    assert centroid(fingers["A"]) == centroid(fingers["B"])


def cross_loads():
    """layout/pgood.py's cross_loads(), run without the script (klayout runs the layout)."""
    source = (ROOT / "layout" / "pgood.py").read_text()
    tree = ast.parse(source)
    function = next(node for node in tree.body if isinstance(node, ast.FunctionDef) and node.name == "cross_loads")
    scope = {}
    exec(compile(ast.Module(body=[function], type_ignores=[]), "pgood.py", "exec"), scope)
    return scope["cross_loads"]()


def test_pgood_cross_loads_share_a_centroid():
    strips, gates = cross_loads()
    assert len(strips) == len(gates) + 1
    sides = {"a": [], "b": []}
    for finger, gate in enumerate(gates):
        ends = {strips[finger], strips[finger + 1]}
        if ends == {"a", "store"} and gate == "b":
            sides["a"].append(finger)
        elif ends == {"b", "store"} and gate == "a":
            sides["b"].append(finger)
    assert len(sides["a"]) == 19 and len(sides["b"]) == 19
    assert centroid(sides["a"]) == centroid(sides["b"])
