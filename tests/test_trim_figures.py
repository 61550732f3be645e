import math
import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import caparray_sizes as sizes  # noqa: E402
import ratio_from_caps  # noqa: E402
import trim_figures  # noqa: E402
from test_ratio_from_caps import as_lines, nominal  # noqa: E402


def run_folder(tmp_path, scale_cs_p=1.0, code=16, ripple=25e-6, floor=1e-6, error_p=0.0, error_n=0.0,
               supply=None, cm=None):
    (tmp_path / "run.log").write_text(f"fgmt_e_p_pct = {error_p}\nfgmt_e_trim_pct = 9\nfgmt_e_n_pct = {error_n}\n")
    (tmp_path / "cap_values.txt").write_text("\n".join(as_lines(nominal(scale_cs_p=scale_cs_p))) + "\n")
    (tmp_path / "trim_code.txt").write_text(f"{code}\n")
    rows = []
    windows = (("floor", 12.185e-6, floor), ("cm", 14.185e-6, ripple if cm is None else cm),
               ("both", 16.185e-6, ripple), ("supply", 18.185e-6, ripple if supply is None else supply))
    for name, start, amplitude in windows:
        for index in range(5):
            time = start + index * 200e-9
            rows.append(f"{name} {time:.9e} {amplitude * math.sin(2 * math.pi * 1e6 * time + 0.7):.12e}")
    (tmp_path / "ripple_samples.txt").write_text("\n".join(rows) + "\n")
    return str(tmp_path)


def lsb_pct():
    return 100 * sizes.lsb("typical") / sizes.cf("typical")


def test_residual_after_trim_and_at_mid_code(tmp_path):
    # Cs_p 0.5 % large, trimmed to code 21: the residual is 0.5 % less five steps
    result = trim_figures.figures(run_folder(tmp_path, scale_cs_p=1.005, code=21))
    assert result["mid_code_pct"] == pytest.approx(0.5, abs=0.002)
    assert result["residual_signed_pct"] == pytest.approx(0.5 - 5 * lsb_pct(), abs=0.002)
    assert result["residual_pct"] == pytest.approx(abs(0.5 - 5 * lsb_pct()), abs=0.002)


def test_residual_sign_is_kept_apart_from_its_size(tmp_path):
    result = trim_figures.figures(run_folder(tmp_path, scale_cs_p=0.995, code=11))
    assert result["mid_code_signed_pct"] == pytest.approx(-0.5, abs=0.002)
    assert result["mid_code_pct"] == pytest.approx(0.5, abs=0.002)
    assert result["residual_signed_pct"] == pytest.approx(-0.5 + 5 * lsb_pct(), abs=0.002)


def test_rejection_and_floor(tmp_path):
    result = trim_figures.figures(run_folder(tmp_path, ripple=25e-6, floor=1e-6, supply=2.5e-6, cm=250e-6))
    assert result["rejection_both_db"] == pytest.approx(60.0, abs=0.01)
    assert result["rejection_supply_db"] == pytest.approx(80.0, abs=0.01)
    assert result["rejection_cm_db"] == pytest.approx(40.0, abs=0.01)
    assert result["floor_uv"] == pytest.approx(1.0, rel=1e-4)


def test_rejection_printed_once_a_path(tmp_path, capsys):
    assert trim_figures.main([run_folder(tmp_path, ripple=25e-6, supply=2.5e-6, cm=250e-6)]) == 0
    lines = capsys.readouterr().out.splitlines()
    printed = sorted(float(line.split(" = ")[1]) for line in lines if line.startswith("rejection_db = "))
    assert printed == pytest.approx([40.0, 60.0, 80.0], abs=0.01)


def test_missing_or_garbled_files_fail(tmp_path):
    folder = run_folder(tmp_path)
    os.remove(os.path.join(folder, "trim_code.txt"))
    assert trim_figures.main([folder]) == 1
    (tmp_path / "trim_code.txt").write_text("16.5\n")
    assert trim_figures.main([folder]) == 1
    (tmp_path / "trim_code.txt").write_text("40\n")
    assert trim_figures.main([folder]) == 1
    (tmp_path / "trim_code.txt").write_text("16\n")
    lines = (tmp_path / "cap_values.txt").read_text().splitlines()
    (tmp_path / "cap_values.txt").write_text("\n".join(lines[1:]) + "\n")
    assert trim_figures.main([folder]) == 1


def test_prints_figures(tmp_path, capsys):
    assert trim_figures.main([run_folder(tmp_path)]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert {"residual_pct", "mid_code_pct", "rejection_db", "floor_uv"} <= set(names)


def test_fgmt_error_against_the_capacitor_values(tmp_path):
    # dR at mid code is 0.3 %; an FGMT reading 0.25 % errs by -0.05 %, and the sides' order matters
    result = trim_figures.figures(run_folder(tmp_path, scale_cs_p=1.003, error_p=0.1, error_n=-0.15))
    assert result["fgmt_error_pct"] == pytest.approx(-0.05, abs=0.002)
    result = trim_figures.figures(run_folder(tmp_path, scale_cs_p=1.003, error_p=-0.15, error_n=0.1))
    assert result["fgmt_error_pct"] == pytest.approx(-0.55, abs=0.002)


def test_fgmt_error_is_a_difference_of_e(tmp_path):
    # Cs_p 1.5 % large: dR is 1.5 %, but e_p - e_n = 2(R_p - 1)/(R_p + 1) - 2(R_n - 1)/(R_n + 1) is 1.489 %,
    # so an FGMT reading the exact e of each side errs by nothing
    values = ratio_from_caps.read_values(as_lines(nominal(scale_cs_p=1.015)))
    error_p = 100 * ratio_from_caps.ratio_error(values, "p", 16)
    error_n = 100 * ratio_from_caps.ratio_error(values, "n", 16)
    assert error_p - error_n == pytest.approx(1.489, abs=0.002)
    result = trim_figures.figures(run_folder(tmp_path, scale_cs_p=1.015, error_p=error_p, error_n=error_n))
    assert result["fgmt_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert result["mid_code_pct"] == pytest.approx(1.5, abs=0.002)


def test_fgmt_error_needs_both_sides_once(tmp_path):
    folder = run_folder(tmp_path)
    (tmp_path / "run.log").write_text("fgmt_e_p_pct = 0.1\n")
    assert trim_figures.main([folder]) == 1
    (tmp_path / "run.log").write_text("fgmt_e_p_pct = 0.1\nfgmt_e_n_pct = 0.1\nfgmt_e_n_pct = 0.2\n")
    assert trim_figures.main([folder]) == 1
    (tmp_path / "run.log").write_text("fgmt_e_p_pct = nan\nfgmt_e_n_pct = 0.1\n")
    assert trim_figures.main([folder]) == 1
    (tmp_path / "run.log").write_text("fgmt_e_p_pct = 0.1x\nfgmt_e_n_pct = 0.1\n")
    assert trim_figures.main([folder]) == 1
    os.remove(os.path.join(folder, "run.log"))
    assert trim_figures.main([folder]) == 1


def test_code_only_run_needs_no_windows(tmp_path, capsys):
    folder = run_folder(tmp_path, scale_cs_p=1.005, code=21)
    os.remove(os.path.join(folder, "ripple_samples.txt"))
    assert trim_figures.main([folder]) == 1
    capsys.readouterr()
    assert trim_figures.main([folder, "--no-ripple"]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert "residual_pct" in names and "rejection_db" not in names and "floor_uv" not in names
