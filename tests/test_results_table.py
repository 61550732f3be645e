import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import results_table  # noqa: E402


@pytest.mark.parametrize("sense, first, second, worst", [
    ("max", 0.02, 0.05, 0.05), ("max", 0.05, 0.02, 0.05),
    ("min", 70.9, 95.0, 70.9), ("min", 95.0, 70.9, 70.9),
    ("both", 0.0396, -0.0322, 0.0396), ("both", -0.0322, 0.0396, 0.0396),
    ("both", -0.05, 0.01, -0.05), ("both", 0.01, -0.05, -0.05),
])
def test_worse_in_both_orders(sense, first, second, worst):
    assert results_table.worse(first, second, sense) == worst


def test_cell_takes_the_worst_of_several():
    assert results_table.cell([72.85, 79.69, 73.45], "min") == "72.85"
    assert results_table.cell([0.0048, 0.0329, 0.0268], "max") == "0.0329"
    assert results_table.cell([], "max") == ""


def make_run(folder, bench, run, text):
    path = folder / "spec" / bench / run
    path.mkdir(parents=True)
    (path / "post.log").write_text(text)


def test_runs_without_a_value_are_named(tmp_path):
    make_run(tmp_path, "trim", "tt_sample_1", "residual_pct = 0.021\nrejection_db = 75.0\n")
    make_run(tmp_path, "trim", "tt_sample_2", "trim_figures: the log holds no fgmt_e_p_pct\n")
    make_run(tmp_path, "trim", "ss_cold_sample_1", "residual_pct = 0.028\n")
    found, missing = results_table.run_values(str(tmp_path), "trim.residual_pct")
    assert found == {"tt": [0.021], "ss_cold": [0.028]}
    assert missing == ["tt_sample_2"]


def test_values_csv_by_row_and_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nnoise,tt temp=125,194.4,uV,schematic\n"
                    "noise,ff_hot temp=125,210.0,uV,schematic\nsfdr,tt,79.69,dBc,schematic\n")
    values = results_table.read_values(str(path))
    assert values["noise"] == {"tt": [194.4], "ff_hot": [210.0]}
    assert values["sfdr"] == {"tt": [79.69]}


def test_garbled_or_missing_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\nnoise,tt,oops\n")
    with pytest.raises(results_table.TableError):
        results_table.read_values(str(path))
    path.write_text("name,value\nnoise,1\n")
    with pytest.raises(results_table.TableError):
        results_table.read_values(str(path))
    with pytest.raises(results_table.TableError):
        results_table.read_values(str(tmp_path / "missing.csv"))
