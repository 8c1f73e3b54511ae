import ast
import runpy

from conftest import ROOT


def constants(path, names):
    """Module-level constants of a script, read without running it (klayout runs the layout)."""
    tree = ast.parse(path.read_text())
    found = {}
    for statement in tree.body:
        if isinstance(statement, ast.Assign) and len(statement.targets) == 1:
            target = statement.targets[0]
            if isinstance(target, ast.Name) and target.id in names:
                found[target.id] = ast.literal_eval(statement.value)
    return found


def test_drawing_and_netlist_agree():
    names = ["UNITS", "TAP_LIM", "TAP_PG", "LENGTH"]
    drawn = constants(ROOT / "layout" / "divider.py", names)
    typed = runpy.run_path(str(ROOT / "cells" / "divider.py"), run_name="lib")
    typed["LENGTH"] = typed["LENGTH_UM"]
    assert drawn == {name: typed[name] for name in names}
