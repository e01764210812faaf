import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import results_table  # noqa: E402


def write(path, text):
    path.write_text(text)
    return str(path)


def setup(tmp_path, values):
    limits = write(tmp_path / "demo.limits.toml", '[[spec]]\nname = "gain"\nfigure = "adc.gain_pct"\nmin = -5\nmax = 5\nunit = "%"\n')
    config = write(tmp_path / "demo.toml", f'include = "{limits}"\n[[spec]]\nname = "step"\nfigure = "tune.step_pct"\nmax = 2\nunit = "%"\n')
    csv_path = write(tmp_path / "values.csv", "row,where,value,unit,netlist\n" + values)
    pending = write(tmp_path / "pending", "demo:spec:step   5 of 9 points over 2%\nmodel   not built yet\n")
    readme = write(tmp_path / "README.md", f"# demo\n\n{results_table.BEGIN}\nold\n{results_table.END}\n\n## Ports\n")
    return config, csv_path, pending, readme


def test_corners_ranges_and_pending(tmp_path):
    config, csv_path, pending, readme = setup(tmp_path, (
        "gain,tt,0.21,%,schematic\n"
        "gain,ss,-0.5,%,schematic\n"
        "step,tt temp=-20,1.2,%,schematic\n"
        "step,tt temp=100,2.1,%,schematic\n"
        "step,ss temp=27,1.50001,%,schematic\n"
        "step,ss temp=100,1.50002,%,schematic\n"
        'gain,"ff, 3sigma of 30 samples",-4,%,schematic\n'
        'gain,"ff, 3sigma of 30 samples",3,%,schematic\n'))
    assert results_table.main([csv_path, "--config", config, "--pending", pending, "--readme", readme,
                               "--source", "a test run"]) == 0
    text = open(readme).read()
    assert "| gain | -5 to 5 % | 0.21 | -0.5 | -4 to 3 | adc | schematic |" in text
    assert "| step (pending) | at most 2 % | 1.2 to 2.1 | 1.5 | - | tune | schematic |" in text
    assert "old" not in text and text.endswith("## Ports\n")


def test_garbled_value_fails(tmp_path):
    config, csv_path, pending, readme = setup(tmp_path, "gain,tt,oops,%,schematic\n")
    try:
        results_table.main([csv_path, "--config", config, "--pending", pending, "--readme", readme, "--source", "x"])
    except SystemExit as stop:
        assert "not a number" in str(stop)
    else:
        raise AssertionError("a garbled value must fail")


def test_missing_markers_fail(tmp_path):
    config, csv_path, pending, readme = setup(tmp_path, "gain,tt,0.2,%,schematic\n")
    write(tmp_path / "README.md", "# demo\n")
    assert results_table.main([csv_path, "--config", config, "--pending", pending, "--readme", readme, "--source", "x"]) == 1


def test_extracted_cells_named(tmp_path):
    config, csv_path, pending, readme = setup(tmp_path, "gain,tt,0.21,%,schematic\nstep,tt,1.2,%,configured\n")
    for bench, header in (("adc", "* vco, extracted by the project\n"), ("tune", "* vco, extracted by the project\n")):
        run = tmp_path / "spec" / bench / "tt"
        run.mkdir(parents=True)
        (run / "cells.spice").write_text("* The cells of bench\n" + header)
    text = results_table.table(config, csv_path, pending, "a run", str(tmp_path / "spec"))
    assert "| adc | vco extracted, other blocks schematic |" in text
    assert "| tune | vco extracted |" in text


def test_model_and_logic_rows_say_so():
    assert results_table.netlist_text({"schematic"}, {"vco"}, "Model, worst seed") == \
        "model, from block runs (vco extracted, other blocks schematic)"
    assert results_table.netlist_text({"configured"}, None, "Calibration logic: failed checks") == "logic"
    assert results_table.netlist_text(set(), None, "Model against transistors") == "-"
    assert results_table.netlist_text({"schematic"}, None) == "schematic"
