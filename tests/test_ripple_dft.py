import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import ripple_dft  # noqa: E402

STEP = 200e-9


def window(name, start, count, amplitude, frequency=1e6, phase=0.3, offset=1e-3, drift=0.0):
    rows = []
    for index in range(count):
        time = start + index * STEP
        value = offset + drift * index + amplitude * math.sin(2 * math.pi * frequency * time + phase)
        rows.append(f"{name} {time:.9e} {value:.12e}")
    return rows


def write(path, rows):
    path.write_text("\n".join(rows) + "\n")
    return str(path)


def record(floor=0.0, supply=25e-6, cm=25e-6, both=25e-6, count=5, **options):
    rows = window("floor", 12e-6, count, floor, **options)
    for name, start, amplitude in (("cm", 14e-6, cm), ("both", 16e-6, both), ("supply", 18e-6, supply)):
        rows += window(name, start, count, amplitude, **options)
    return rows


def figures(tmp_path, rows):
    return ripple_dft.figures(ripple_dft.read_windows(write(tmp_path / "r.txt", rows)), 1e6, 25e-3)


def test_known_amplitude_gives_rejection(tmp_path):
    result = figures(tmp_path, record(supply=79.06e-6, cm=25e-6, both=7.906e-6))
    assert result["ripple_supply_uv"] == pytest.approx(79.06, rel=1e-6)
    assert result["rejection_supply_db"] == pytest.approx(50.0, abs=0.01)
    assert result["rejection_cm_db"] == pytest.approx(60.0, abs=0.01)
    assert result["rejection_both_db"] == pytest.approx(70.0, abs=0.01)
    assert result["floor_uv"] == pytest.approx(0.0, abs=1e-6)


def test_two_periods_read_the_same(tmp_path):
    result = figures(tmp_path, record(floor=1e-9, supply=3e-6, count=10))
    assert result["ripple_supply_uv"] == pytest.approx(3.0, rel=1e-6)
    assert result["floor_uv"] == pytest.approx(1e-3, rel=1e-6)


def test_paths_and_floor_are_not_swapped(tmp_path):
    result = figures(tmp_path, record(floor=2e-6, supply=25e-6, cm=2.5e-6, both=250e-6))
    assert result["floor_uv"] == pytest.approx(2.0, rel=1e-6)
    assert ripple_dft.rejections(result) == pytest.approx([60.0, 80.0, 40.0], abs=0.01)
    result = figures(tmp_path, record(floor=25e-6, supply=2e-6, cm=250e-6, both=2.5e-6))
    assert result["floor_uv"] == pytest.approx(25.0, rel=1e-6)
    assert ripple_dft.rejections(result) == pytest.approx([81.94, 40.0, 80.0], abs=0.01)


def test_a_nanovolt_floor_is_resolved(tmp_path):
    result = figures(tmp_path, record(floor=1e-9, offset=0.0))
    assert result["floor_uv"] == pytest.approx(1e-3, rel=1e-3)


def test_rejection_is_printed_for_every_path(tmp_path, capsys):
    assert ripple_dft.main([write(tmp_path / "r.txt", record(supply=25e-6, cm=2.5e-6, both=250e-6))]) == 0
    lines = capsys.readouterr().out.splitlines()
    printed = [float(line.split(" = ")[1]) for line in lines if line.startswith("rejection_db = ")]
    assert printed == pytest.approx([60.0, 80.0, 40.0], abs=0.01)


def test_other_tones_stay_out_of_the_bin(tmp_path):
    rows = record(supply=100e-6, count=10)
    rows = [row for row in rows if not row.startswith("floor ")] + window("floor", 12e-6, 10, 1e-3, frequency=2e6)
    result = figures(tmp_path, rows)
    assert result["floor_uv"] == pytest.approx(0.0, abs=1e-6)
    assert result["ripple_supply_uv"] == pytest.approx(100.0, rel=1e-6)


def test_part_period_fails(tmp_path):
    with pytest.raises(ripple_dft.RecordError):
        figures(tmp_path, record(count=4))
    with pytest.raises(ripple_dft.RecordError):
        figures(tmp_path, record(count=9))


def test_unequal_windows_fail(tmp_path):
    rows = window("floor", 12e-6, 10, 0.0)
    for name, start in (("cm", 14e-6), ("both", 16e-6), ("supply", 18e-6)):
        rows += window(name, start, 5, 1e-6)
    with pytest.raises(ripple_dft.RecordError):
        figures(tmp_path, rows)


def test_missing_window_and_garbled_lines_fail(tmp_path):
    rows = record()
    for missing in ("floor", "cm", "both", "supply"):
        kept = [row for row in rows if not row.startswith(missing + " ")]
        assert ripple_dft.main([write(tmp_path / "a.txt", kept)]) == 1
    assert ripple_dft.main([str(tmp_path / "absent.txt")]) == 1
    assert ripple_dft.main([write(tmp_path / "b.txt", rows[:-1] + ["supply 1e-6"])]) == 1
    assert ripple_dft.main([write(tmp_path / "c.txt", rows[:-1] + ["supply 1e-6 nan"])]) == 1
    assert ripple_dft.main([write(tmp_path / "d.txt", record(supply=0.0))]) == 1
