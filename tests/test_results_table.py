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
    with pytest.raises(results_table.TableError):
        results_table.cell([], "max")


def make_run(folder, bench, run, text):
    path = folder / "spec" / bench / run
    path.mkdir(parents=True)
    (path / "post.log").write_text(text)


def test_runs_without_a_value_are_named(tmp_path):
    make_run(tmp_path, "trim", "tt_sample_1", "residual_pct = 0.021\nrejection_db = 75.0\n")
    make_run(tmp_path, "trim", "tt_sample_2", "trim_figures: the log holds no fgmt_e_p_pct\n")
    make_run(tmp_path, "trim", "ss_cold_sample_1", "residual_pct = 0.028\n")
    found, missing = results_table.run_values(str(tmp_path), "trim.residual_pct", "max")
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


@pytest.mark.parametrize("figure, sense, lines, worst", [
    ("trim.residual_pct", "max", ["0.05", "0.02"], 0.05),
    ("trim.residual_pct", "max", ["0.02", "0.05"], 0.05),
    ("trim.rejection_db", "min", ["70.9", "95.0"], 70.9),
    ("trim.rejection_db", "min", ["95.0", "70.9"], 70.9),
])
def test_a_run_keeps_its_worst_value(tmp_path, figure, sense, lines, worst):
    name = figure.split(".")[1]
    make_run(tmp_path, "trim", "tt_sample_1", "".join(f"{name} = {value}\n" for value in lines))
    assert results_table.run_values(str(tmp_path), figure, sense)[0] == {"tt": [worst]}
    # the same two values split over the post script's log and the simulator's
    make_run(tmp_path, "trim", "ss_cold_sample_1", f"{name} = {lines[0]}\n")
    (tmp_path / "spec" / "trim" / "ss_cold_sample_1" / "run.log").write_text(f"{name} = {lines[1]}\n")
    assert results_table.run_values(str(tmp_path), figure, sense)[0]["ss_cold"] == [worst]


@pytest.mark.parametrize("printed", ["0.0x2", "nan", "inf"])
def test_garbled_value_in_a_log_fails(tmp_path, printed):
    make_run(tmp_path, "trim", "tt_sample_1", f"residual_pct = 0.02\nresidual_pct = {printed}\n")
    with pytest.raises(results_table.TableError, match="residual_pct"):
        results_table.run_values(str(tmp_path), "trim.residual_pct", "max")


def test_pending_rows_of_this_configuration(tmp_path):
    path = tmp_path / "pending"
    path.write_text("mudth:spec:fgmt_error   0.0396 % at ss_cold\nother:spec:sfdr  not ours\n\n"
                    "mudth*:spec:trim_*  a pattern\nmudth:lvs  not a row\n")
    assert results_table.pending_rows(str(path), "mudth") == ["fgmt_error", "trim_*"]
    with pytest.raises(results_table.TableError):
        results_table.pending_rows(str(tmp_path / "absent"), "mudth")


def test_every_row_is_in_the_configuration():
    run_at = results_table.row_corners(os.path.join(results_table.ROOT, "signoff", "mudth.toml"))
    assert all(row in run_at for row, *_ in results_table.ROWS)
    assert run_at["function"] == results_table.CORNERS
    assert run_at["function_typical"] == ("tt",)
    assert run_at["startup_slow"] == ("ss_cold", "ff_hot")


def signoff_folder(tmp_path, leave_out=()):
    """A run's folder whose values.csv holds 1.0 for every row at every corner it is run at."""
    run_at = results_table.row_corners(os.path.join(results_table.ROOT, "signoff", "mudth.toml"))
    lines = ["row,where,value,unit,netlist"]
    for row, *_ in results_table.ROWS:
        lines += [f"{row},{corner},1.0,x,extracted" for corner in run_at[row] if (row, corner) not in leave_out]
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    pending = tmp_path / "pending"
    pending.write_text("")
    return str(tmp_path), str(pending)


def test_every_cell_holds_a_value_or_says_not_run(tmp_path):
    folder, pending = signoff_folder(tmp_path)
    out = tmp_path / "results.rst"
    assert results_table.main([folder, "--pending", pending, "--out", str(out)]) == 0
    rows = {line[0]: line for line in results_table.table(folder, results_table.row_corners(
        os.path.join(results_table.ROOT, "signoff", "mudth.toml")))}
    assert rows["function"][2:6] == ["1"] * 4
    assert rows["function_typical"][2:6] == ["1", "not run", "not run", "not run"]
    assert rows["device_voltage"][2:6] == ["not run", "not run", "not run", "1"]
    text = out.read_text()
    assert "not run" in text
    assert "pending" not in text


def test_a_row_without_a_value_fails(tmp_path, capsys):
    folder, pending = signoff_folder(tmp_path, leave_out=[("sfdr", "ss_hot")])
    assert results_table.main([folder, "--pending", pending]) == 1
    assert "sfdr has no value on ss_hot" in capsys.readouterr().err


def test_a_row_with_no_value_at_all_fails(tmp_path, capsys):
    leave_out = [("startup_slow", corner) for corner in results_table.CORNERS]
    folder, pending = signoff_folder(tmp_path, leave_out=leave_out)
    assert results_table.main([folder, "--pending", pending]) == 1
    assert "startup_slow has no value on ss_cold, ff_hot" in capsys.readouterr().err


def test_a_pending_row_without_a_value_says_so(tmp_path, capsys):
    folder, pending = signoff_folder(tmp_path, leave_out=[("sfdr", "ss_hot")])
    with open(pending, "w") as handle:
        handle.write("mudth:spec:sfdr   no spectrum at ss_hot\n")
    assert results_table.main([folder, "--pending", pending]) == 0
    text = capsys.readouterr().out
    block = text[text.index("* - sfdr"):].split("   * - ")[0].splitlines()
    assert [line.strip() for line in block[1:]] == ["- at least 66 dBc", "- 1", "- 1", "- pending", "- 1",
                                                    "- extracted core", "- pending, no value on ss_hot"]


def test_worst_of_the_runs_reaches_the_table(tmp_path):
    leave_out = [("startup_slow", corner) for corner in results_table.CORNERS]
    folder, _ = signoff_folder(tmp_path, leave_out=leave_out)
    make_run(tmp_path, "startup_slow", "ss_cold_1", "time_us = 0.11\ntime_us = 0.09\n")
    make_run(tmp_path, "startup_slow", "ff_hot_1", "time_us = 0.09\ntime_us = 0.12\n")
    run_at = results_table.row_corners(os.path.join(results_table.ROOT, "signoff", "mudth.toml"))
    rows = {line[0]: line for line in results_table.table(folder, run_at)}
    assert rows["startup_slow"][2:6] == ["not run", "0.11", "not run", "0.12"]
