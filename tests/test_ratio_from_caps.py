import os
import subprocess
import sys

import pytest

SCRIPTS = os.path.join(os.path.dirname(__file__), "..", "scripts")
sys.path.insert(0, SCRIPTS)
import caparray_sizes as sizes  # noqa: E402
import ratio_from_caps  # noqa: E402


def nominal(scale_cs_p=1.0, scale_cs_n=1.0):
    rows = []
    for side, scale in (("p", scale_cs_p), ("n", scale_cs_n)):
        unit = sizes.unit_cap(sizes.UNIT_WIDTH, "typical")
        rows += [(f"Cf_{side}{index}", sizes.unit_cap(width, "typical"))
                 for index, width in enumerate(sizes.CF_WIDTHS, start=1)]
        rows += [(f"Cs_{side}{index}", unit * scale) for index in range(1, sizes.MAIN_UNITS + 1)]
        for bit in range(sizes.BITS):
            rows.append((f"Cwide_{side}{bit}", sizes.unit_cap(sizes.wide_width(bit), "typical") * scale))
            rows.append((f"Cnarrow_{side}{bit}", sizes.unit_cap(sizes.NARROW_WIDTH, "typical") * scale))
    return rows


def as_lines(rows):
    return [f"{name} {value:.12e}" for name, value in rows]


def mismatch(rows, code=16):
    values = ratio_from_caps.read_values(as_lines(rows))
    return ratio_from_caps.ratio_mismatch(values, code)[2]


def test_matched_sides_read_zero():
    assert mismatch(nominal()) == pytest.approx(0.0, abs=1e-9)


def test_cs_p_large_reads_positive():
    assert mismatch(nominal(scale_cs_p=1.002)) == pytest.approx(0.20, abs=2e-4)


def test_cs_n_large_reads_negative():
    assert mismatch(nominal(scale_cs_n=1.002)) == pytest.approx(-0.20, abs=2e-4)


def test_order_of_lines_does_not_matter():
    rows = nominal(scale_cs_p=1.002)
    assert mismatch(list(reversed(rows))) == pytest.approx(mismatch(rows), abs=1e-12)


def test_code_steps_side_n_by_one_lsb():
    lsb_pct = 100 * sizes.lsb("typical") / sizes.cf("typical")
    assert mismatch(nominal(), code=17) == pytest.approx(-lsb_pct, rel=1e-6)
    assert mismatch(nominal(), code=15) == pytest.approx(lsb_pct, rel=1e-6)
    assert mismatch(nominal(), code=0) == pytest.approx(16 * lsb_pct, rel=1e-6)


def test_ngspice_print_lines_are_read():
    lines = [f"@c.xdut.x{name.lower()}.c1[capacitance] = {value:.10e}" for name, value in nominal(1.002)]
    values = ratio_from_caps.read_values(lines)
    assert ratio_from_caps.ratio_mismatch(values, 16)[2] == pytest.approx(0.20, abs=2e-4)


def test_one_unit_changes_the_answer():
    rows = nominal()
    rows = [(name, value * 1.01 if name == "Cf_n3" else value) for name, value in rows]
    share = sizes.unit_cap(sizes.UNIT_WIDTH, "typical") / sizes.cf("typical")
    expected = 100 * (1 - 1 / (1 + 0.01 * share))
    assert mismatch(rows) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("line", [
    "Cs_p1 abc",
    "Cs_p1",
    "Cs_p1 1e-13 2e-13",
    "Cq_p1 1e-13",
    "Cs_p1 nan",
    "Cs_p1 -1e-13",
    "Cs_p1 0",
])
def test_garbled_line_fails(line):
    rows = as_lines(nominal())
    rows[0] = line
    with pytest.raises(ratio_from_caps.CapError):
        ratio_from_caps.ratio_mismatch(ratio_from_caps.read_values(rows), 16)


def test_missing_unit_fails():
    rows = [row for row in nominal() if row[0] != "Cs_n7"]
    with pytest.raises(ratio_from_caps.CapError, match="missing"):
        mismatch(rows)


def test_extra_unit_fails():
    rows = nominal() + [(f"Cf_p{sizes.CF_UNITS + 1}", 1e-13)]
    with pytest.raises(ratio_from_caps.CapError, match="unexpected"):
        mismatch(rows)


def test_repeated_unit_fails():
    rows = nominal()
    with pytest.raises(ratio_from_caps.CapError, match="twice"):
        mismatch(rows + [rows[5]])


@pytest.mark.parametrize("code", [-1, 32, 16.0, True])
def test_code_out_of_range_fails(code):
    with pytest.raises(ratio_from_caps.CapError):
        mismatch(nominal(), code=code)


def run_script(tmp_path, lines, code="16"):
    path = tmp_path / "caps.txt"
    path.write_text("\n".join(lines) + "\n")
    return subprocess.run([sys.executable, os.path.join(SCRIPTS, "ratio_from_caps.py"), str(path),
                           "--code", code], capture_output=True, text=True)


def test_command_line_prints_figure(tmp_path):
    result = run_script(tmp_path, as_lines(nominal(scale_cs_p=1.002)))
    assert result.returncode == 0
    figure = [line for line in result.stdout.splitlines() if line.startswith("dr_pct = ")]
    assert len(figure) == 1
    assert float(figure[0].split("=")[1]) == pytest.approx(0.20, abs=2e-4)


def test_command_line_fails_on_empty_file(tmp_path):
    result = run_script(tmp_path, [])
    assert result.returncode != 0
    assert "dr_pct" not in result.stdout


def test_command_line_fails_on_garbled_file(tmp_path):
    result = run_script(tmp_path, as_lines(nominal())[:-3] + ["Cnarrow_n4 1.9e-14fF"])
    assert result.returncode != 0


def wiring(bp_p=0.0, f_p=0.0, rest_p=0.0, bp_n=0.0, f_n=0.0, rest_n=0.0):
    return [("coupling_bp_p", bp_p), ("coupling_f_p", f_p), ("coupling_rest_p", rest_p),
            ("coupling_bp_n", bp_n), ("coupling_f_n", f_n), ("coupling_rest_n", rest_n)]


def test_wiring_to_bp_adds_to_cs():
    cf = sizes.cf("typical")
    assert mismatch(nominal() + wiring(bp_p=0.002 * cf)) == pytest.approx(0.20, abs=2e-4)
    assert mismatch(nominal() + wiring(bp_n=0.002 * cf)) == pytest.approx(-0.20, abs=2e-4)


def test_wiring_to_f_adds_to_cf():
    cf = sizes.cf("typical")
    assert mismatch(nominal() + wiring(f_p=0.002 * cf)) == pytest.approx(-0.20, abs=2e-3)
    assert mismatch(nominal() + wiring(f_n=0.002 * cf)) == pytest.approx(0.20, abs=2e-3)


def test_other_wiring_leaves_the_ratio_and_sets_the_fixed_difference():
    rows = nominal() + wiring(rest_p=3e-15, rest_n=1e-15)
    assert mismatch(rows) == pytest.approx(0.0, abs=1e-9)
    values = ratio_from_caps.read_values(as_lines(rows))
    assert ratio_from_caps.fixed_difference(values) == pytest.approx(2e-15, rel=1e-9, abs=0)
    values = ratio_from_caps.read_values(as_lines(nominal() + wiring(rest_p=1e-15, rest_n=3e-15)))
    assert ratio_from_caps.fixed_difference(values) == pytest.approx(-2e-15, rel=1e-9, abs=0)


def test_wiring_of_one_side_only_fails():
    rows = nominal() + wiring()[:3]
    with pytest.raises(ratio_from_caps.CapError):
        mismatch(rows)


def test_negative_wiring_fails():
    with pytest.raises(ratio_from_caps.CapError):
        mismatch(nominal() + wiring(bp_p=-1e-15))


PLATES = [f"{kind}{bit}" for bit in range(sizes.BITS) for kind in ("wide", "narrow")]


def unit_wiring(**given):
    rows = []
    for kind in ("x", "bp", "f"):
        for side in "pn":
            for bit in range(sizes.BITS):
                for unit in ("wide", "narrow"):
                    name = f"coupling_{kind}_{unit}{bit}_{side}"
                    rows.append((name, given.pop(name, 0.0)))
    for side in "pn":
        for index, plate in enumerate(PLATES):
            for other in PLATES[index + 1:]:
                name = f"coupling_{plate}_{other}_{side}"
                rows.append((name, given.pop(name, 0.0)))
    assert not given, f"no such entry: {sorted(given)}"
    return rows


def test_unit_wiring_to_x_counts_only_while_the_unit_is_selected():
    cf = sizes.cf("typical")
    rows = nominal() + wiring() + unit_wiring(coupling_x_wide0_n=0.002 * cf)
    assert mismatch(rows, code=17) - mismatch(nominal(), code=17) == pytest.approx(-0.20, abs=2e-3)
    assert mismatch(rows, code=16) - mismatch(nominal(), code=16) == pytest.approx(0.0, abs=1e-9)


def test_unit_wiring_to_bp_and_f_counts_only_while_the_unit_is_parked():
    cf = sizes.cf("typical")
    rows = nominal() + wiring() + unit_wiring(coupling_bp_narrow0_n=0.002 * cf)
    assert mismatch(rows, code=17) - mismatch(nominal(), code=17) == pytest.approx(-0.20, abs=2e-3)
    assert mismatch(rows, code=16) - mismatch(nominal(), code=16) == pytest.approx(0.0, abs=1e-9)
    rows = nominal() + wiring() + unit_wiring(coupling_f_narrow0_n=0.002 * cf)
    assert mismatch(rows, code=17) - mismatch(nominal(), code=17) == pytest.approx(0.20, abs=2e-3)


def test_part_of_the_unit_wiring_fails():
    with pytest.raises(ratio_from_caps.CapError):
        mismatch(nominal() + wiring() + unit_wiring()[:7])


# couplings between trim plates

def cs_n_added(code, **given):
    values = ratio_from_caps.read_values(as_lines(nominal() + wiring() + unit_wiring(**given)))
    bare = ratio_from_caps.read_values(as_lines(nominal() + wiring() + unit_wiring()))
    return ratio_from_caps.side_caps(values, "n", code)[0] - ratio_from_caps.side_caps(bare, "n", code)[0]


# narrow0 is on bp while bit 0 is clear, wide1 while bit 1 is set
@pytest.mark.parametrize("code, apart", [(16, True), (19, True), (17, False), (18, False)])
def test_neighbouring_plates_count_only_while_switched_apart(code, apart):
    added = cs_n_added(code, coupling_narrow0_wide1_n=0.4e-15)
    assert added == pytest.approx(0.4e-15 if apart else 0.0, abs=1e-24)


@pytest.mark.parametrize("code", [16, 20])
def test_plates_of_one_bit_always_count(code):
    assert cs_n_added(code, coupling_wide2_narrow2_n=0.3e-15) == pytest.approx(0.3e-15, abs=1e-24)


def test_plate_coupling_leaves_cf_and_the_other_side():
    cf = sizes.cf("typical")
    rows = nominal() + wiring() + unit_wiring(coupling_narrow3_wide4_n=0.002 * cf)
    values = ratio_from_caps.read_values(as_lines(rows))
    bare = ratio_from_caps.read_values(as_lines(nominal() + wiring() + unit_wiring()))
    assert ratio_from_caps.side_caps(values, "n", 0)[1] == ratio_from_caps.side_caps(bare, "n", 0)[1]
    assert ratio_from_caps.side_caps(values, "p", 16) == ratio_from_caps.side_caps(bare, "p", 16)
    assert mismatch(rows, code=0) - mismatch(nominal(), code=0) == pytest.approx(-0.20, abs=2e-3)
    assert mismatch(rows, code=8) - mismatch(nominal(), code=8) == pytest.approx(0.0, abs=1e-9)


def test_plate_coupling_of_side_p_counts_at_its_code():
    cf = sizes.cf("typical")
    rows = nominal() + wiring() + unit_wiring(coupling_narrow3_wide4_p=0.002 * cf)
    assert mismatch(rows) - mismatch(nominal()) == pytest.approx(0.0, abs=1e-9)
    rows = nominal() + wiring() + unit_wiring(coupling_wide3_narrow3_p=0.002 * cf)
    assert mismatch(rows) - mismatch(nominal()) == pytest.approx(0.20, abs=2e-3)


def test_plate_pair_reads_in_either_order():
    rows = nominal() + wiring() + unit_wiring(coupling_narrow0_wide1_n=0.4e-15)
    swapped = [("coupling_wide1_narrow0_n", value) if name == "coupling_narrow0_wide1_n" else (name, value)
               for name, value in rows]
    assert mismatch(swapped, code=16) == mismatch(rows, code=16)
    with pytest.raises(ratio_from_caps.CapError, match="twice"):
        ratio_from_caps.read_values(as_lines(rows + [("coupling_wide1_narrow0_n", 0.4e-15)]))


@pytest.mark.parametrize("line", [
    "coupling_narrow0_wide1_n -4e-16",
    "coupling_narrow0_wide1_n 4e-16fF",
    "coupling_narrow0_narrow0_n 4e-16",
    "coupling_narrow0_wide5_n 4e-16",
    "coupling_narrow0_wide1_q 4e-16",
])
def test_garbled_plate_coupling_fails(line):
    with pytest.raises(ratio_from_caps.CapError):
        ratio_from_caps.read_values(as_lines(nominal() + wiring()) + [line])


def test_missing_plate_coupling_fails(tmp_path):
    rows = [row for row in nominal() + wiring() + unit_wiring() if row[0] != "coupling_narrow3_wide4_n"]
    with pytest.raises(ratio_from_caps.CapError, match="pairs"):
        mismatch(rows)
    assert run_script(tmp_path, as_lines(rows)).returncode != 0


def test_unit_wiring_without_plate_couplings_fails():
    rows = [row for row in nominal() + wiring() + unit_wiring()
            if not row[0].startswith(("coupling_wide", "coupling_narrow"))]
    with pytest.raises(ratio_from_caps.CapError, match="pairs"):
        mismatch(rows)
