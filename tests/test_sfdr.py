import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import sfdr  # noqa: E402

COUNT = 64
CARRIER = 31


def record(path, values):
    with open(path, "w") as handle:
        for index, value in enumerate(values):
            handle.write(f"{index * 200e-9:.6e} {value:.9e}\n")
    return str(path)


def tone(bin_number, amplitude, phase=0.0):
    index = np.arange(COUNT)
    return amplitude * np.cos(2 * math.pi * bin_number * index / COUNT + phase)


@pytest.mark.parametrize("spur_bin,phase", [(29, 0.4), (3, 1.1), (27, 2.0), (32, 0.0)])
def test_known_spur_level(tmp_path, spur_bin, phase):
    values = 0.8 + tone(CARRIER, 0.8) + tone(spur_bin, 0.8 * 10 ** (-70 / 20), phase)
    path = record(tmp_path / "s.txt", values)
    assert sfdr.sfdr_dbc(sfdr.read_samples(path, COUNT), CARRIER) == pytest.approx(70.0, abs=0.1)


def test_spur_below_and_above_carrier(tmp_path):
    below = tone(CARRIER, 1.0) + tone(20, 10 ** (-60 / 20)) + tone(28, 10 ** (-66 / 20))
    above = tone(CARRIER, 1.0) + tone(28, 10 ** (-60 / 20)) + tone(20, 10 ** (-66 / 20))
    for values in (below, above):
        path = record(tmp_path / "s.txt", values)
        assert sfdr.sfdr_dbc(sfdr.read_samples(path, COUNT), CARRIER) == pytest.approx(60.0, abs=0.1)


def test_amplitude_scale_does_not_matter(tmp_path):
    values = tone(CARRIER, 0.4) + tone(29, 0.4 * 10 ** (-50 / 20))
    path = record(tmp_path / "s.txt", values)
    assert sfdr.sfdr_dbc(sfdr.read_samples(path, COUNT), CARRIER) == pytest.approx(50.0, abs=0.1)


def test_carrier_not_largest_fails(tmp_path):
    values = tone(CARRIER, 0.01) + tone(29, 0.5)
    path = record(tmp_path / "s.txt", values)
    with pytest.raises(sfdr.RecordError):
        sfdr.sfdr_dbc(sfdr.read_samples(path, COUNT), CARRIER)


def test_missing_file_fails(tmp_path):
    assert sfdr.main([str(tmp_path / "absent.txt")]) == 1


def test_truncated_record_fails(tmp_path):
    path = record(tmp_path / "s.txt", tone(CARRIER, 0.8)[:63])
    assert sfdr.main([path]) == 1


def test_garbled_line_fails(tmp_path):
    path = record(tmp_path / "s.txt", tone(CARRIER, 0.8))
    with open(path, "a") as handle:
        handle.write("1.2e-5 nan\n")
    assert sfdr.main([path]) == 1
    with open(path, "w") as handle:
        handle.write("x y\n" * 64)
    assert sfdr.main([path]) == 1


def timed_record(path, times, values):
    with open(path, "w") as handle:
        for time, value in zip(times, values):
            handle.write(f"{time:.6e} {value:.9e}\n")
    return str(path)


@pytest.mark.parametrize("times", [
    np.arange(COUNT)[::-1] * 200e-9,
    np.zeros(COUNT),
    np.arange(COUNT) * 100e-9,
    np.arange(COUNT) * 400e-9,
    np.concatenate([np.arange(32), np.arange(33, COUNT + 1)]) * 200e-9,
    np.concatenate([np.arange(32), [31], np.arange(32, COUNT - 1)]) * 200e-9,
], ids=["backward", "all zero", "half period", "double period", "skipped sample", "repeated time"])
def test_times_off_the_sample_grid_fail(tmp_path, times):
    values = tone(CARRIER, 0.8) + tone(29, 0.8 * 10 ** (-75 / 20))
    path = timed_record(tmp_path / "s.txt", times, values)
    with pytest.raises(sfdr.RecordError):
        sfdr.read_samples(path, COUNT)
    assert sfdr.main([path]) == 1


def test_times_as_ngspice_echoes_them(tmp_path):
    # six digits, 90 ns after each hold edge, from sample 8 on
    times = [float(f"{95.25e-9 + k * 200e-9 + 90e-9:.5e}") for k in range(8, 8 + COUNT)]
    values = tone(CARRIER, 0.8) + tone(29, 0.8 * 10 ** (-75 / 20))
    path = timed_record(tmp_path / "s.txt", times, values)
    assert sfdr.sfdr_dbc(sfdr.read_samples(path, COUNT), CARRIER) == pytest.approx(75.0, abs=0.1)


def test_other_sample_period(tmp_path):
    values = tone(CARRIER, 0.8) + tone(29, 0.8 * 10 ** (-75 / 20))
    path = timed_record(tmp_path / "s.txt", np.arange(COUNT) * 1e-6, values)
    assert sfdr.main([path]) == 1
    assert sfdr.main([path, "--period", "1e-6"]) == 0


def test_main_prints_figure(tmp_path, capsys):
    values = tone(CARRIER, 0.8) + tone(29, 0.8 * 10 ** (-75 / 20))
    assert sfdr.main([record(tmp_path / "s.txt", values)]) == 0
    assert capsys.readouterr().out.strip() == "sfdr_dbc = 75.00"
