from tools import results_table


def test_source_names_extracted_cores_and_netlists(tmp_path):
    run = tmp_path / "clamp" / "tt"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text(
        "* shunt, extracted by Magic\n.subckt shunt store gate gnd\n.ends\n"
        ".subckt wells w1 gnd\n.ends\n.subckt sg13g2_inv_1 Y A\n.ends\n"
    )
    cores = results_table.drawn(tmp_path, {"figure": "clamp.vstore_max_v"})
    assert cores == (["shunt"], ["wells"])
    assert results_table.source({"layout"}, cores) == "extracted shunt; wells as netlists"
    assert results_table.source({"layout"}, cores, "model").startswith("Verilog-A model against extracted")
    assert results_table.source(set(), cores) == "not built"
