import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import func_fit  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
OMEGA = 2 * math.pi * 312.5e3
AMPLITUDE = 0.8
EDGES = 95.25e-9 + np.arange(8, 24) * 200e-9


def sine(times):
    return AMPLITUDE * np.sin(OMEGA * times)


def write(path, vin, slope, held, edges=EDGES):
    with open(path, "w") as handle:
        handle.write(" edge_s            vin_v             slope_v_per_s     held_v           \n")
        for row in zip(edges, vin, slope, held):
            handle.write(" " + " ".join(f"{value: .10e}" for value in row) + " \n")
    return str(path)


def synthetic(path, offset, gain_error, delay, extra=0.0):
    held = offset + (1 + gain_error) * sine(EDGES - delay) + extra
    return write(path, sine(EDGES), AMPLITUDE * OMEGA * np.cos(OMEGA * EDGES), held)


@pytest.mark.parametrize("offset,gain_error,delay", [
    (2.0e-3, 0.0025, 0.7e-9),
    (-0.8e-3, -0.0009, -1.6e-9),
    (0.5e-3, 0.0034, 1.6e-9),
])
def test_known_offset_gain_and_delay(tmp_path, offset, gain_error, delay):
    result = func_fit.fit(func_fit.read_record(synthetic(tmp_path / "r.txt", offset, gain_error, delay)))
    assert result["offset_mv"] == pytest.approx(offset * 1e3, abs=1e-4)
    assert result["gain_error_pct"] == pytest.approx(gain_error * 100, abs=1e-3)
    assert result["aperture_delay_ns"] == pytest.approx(delay * 1e9, abs=2e-3)
    assert result["residual_mv"] < 1e-3


def test_delay_is_positive_when_held_value_is_older_than_edge(tmp_path):
    result = func_fit.fit(func_fit.read_record(synthetic(tmp_path / "r.txt", 0.0, 0.0, 1.0e-9)))
    assert result["aperture_delay_ns"] == pytest.approx(1.0, abs=2e-3)


# harmonics 2 and 3 over one whole period are orthogonal to offset, input and slope
@pytest.mark.parametrize("second,third", [(0.2e-3, 0.05e-3), (-0.05e-3, 0.2e-3), (0.1e-3, -0.3e-3)])
def test_known_residual(tmp_path, second, third):
    extra = second * np.cos(2 * OMEGA * EDGES) + third * np.sin(3 * OMEGA * EDGES)
    path = synthetic(tmp_path / "r.txt", 1.0e-3, 0.002, 0.7e-9, extra)
    result = func_fit.fit(func_fit.read_record(path))
    assert result["residual_mv"] == pytest.approx(np.max(np.abs(extra)) * 1e3, abs=1e-3)
    assert result["offset_mv"] == pytest.approx(1.0, abs=1e-4)
    assert result["gain_error_pct"] == pytest.approx(0.2, abs=1e-3)
    assert result["aperture_delay_ns"] == pytest.approx(0.7, abs=2e-3)


def test_bench_record_matches_its_figure():
    record = func_fit.read_record(os.path.join(CASES, "func_held_tt.txt"))
    assert len(record) == 16
    # the func bench printed max_error_mv = 1.5585 for this run
    assert np.max(np.abs(record[:, 3] - record[:, 1])) * 1e3 == pytest.approx(1.5585, abs=1e-4)


def test_main_prints_figures(tmp_path, capsys):
    assert func_fit.main([synthetic(tmp_path / "r.txt", 2.0e-3, 0.0025, 0.7e-9)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"offset_mv", "gain_error_pct", "aperture_delay_ns", "residual_mv"}
    assert float(printed["offset_mv"]) == pytest.approx(2.0, abs=1e-3)
    assert float(printed["aperture_delay_ns"]) == pytest.approx(0.7, abs=2e-3)


def test_missing_file_fails(tmp_path, capsys):
    assert func_fit.main([str(tmp_path / "absent.txt")]) == 1
    assert "func_fit:" in capsys.readouterr().err


@pytest.mark.parametrize("line", [
    " 1.7e-06 -0.28 abc -0.28 \n",
    " 1.7e-06 -0.28 -1.4e+06 \n",
    " 1.7e-06 -0.28 -1.4e+06 -0.28 0.1 \n",
    " 1.7e-06 -0.28 -1.4e+06 nan \n",
])
def test_garbled_line_fails(tmp_path, line):
    path = synthetic(tmp_path / "r.txt", 1.0e-3, 0.0, 0.7e-9)
    lines = open(path).readlines()
    lines[5] = line
    open(path, "w").writelines(lines)
    with pytest.raises(func_fit.RecordError):
        func_fit.read_record(path)
    assert func_fit.main([path]) == 1


def test_missing_header_fails(tmp_path):
    path = synthetic(tmp_path / "r.txt", 1.0e-3, 0.0, 0.7e-9)
    lines = open(path).readlines()
    open(path, "w").writelines(lines[1:])
    assert func_fit.main([path]) == 1


def test_empty_record_fails(tmp_path):
    path = tmp_path / "r.txt"
    path.write_text("")
    assert func_fit.main([str(path)]) == 1


def test_too_few_samples_fail(tmp_path):
    path = synthetic(tmp_path / "r.txt", 1.0e-3, 0.0, 0.7e-9)
    lines = open(path).readlines()
    open(path, "w").writelines(lines[:4])
    with pytest.raises(func_fit.RecordError):
        func_fit.fit(func_fit.read_record(path))
    assert func_fit.main([path, "--count", "3"]) == 1


def test_short_record_fails(tmp_path):
    path = synthetic(tmp_path / "r.txt", 1.0e-3, 0.0, 0.7e-9)
    lines = open(path).readlines()
    open(path, "w").writelines(lines[:11])
    assert func_fit.main([path]) == 1


def test_zero_slope_is_singular(tmp_path):
    path = write(tmp_path / "r.txt", sine(EDGES), np.zeros(16), sine(EDGES))
    with pytest.raises(func_fit.RecordError, match="singular"):
        func_fit.fit(func_fit.read_record(path))


def test_slope_following_input_is_singular(tmp_path):
    vin = sine(EDGES)
    path = write(tmp_path / "r.txt", vin, vin * 2e6, vin)
    with pytest.raises(func_fit.RecordError, match="singular"):
        func_fit.fit(func_fit.read_record(path))
    assert func_fit.main([path]) == 1


def test_inverted_output_fails(tmp_path):
    path = synthetic(tmp_path / "r.txt", 0.0, -2.0, 0.0)
    with pytest.raises(func_fit.RecordError):
        func_fit.fit(func_fit.read_record(path))
