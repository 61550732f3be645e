import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import noise_record  # noqa: E402

STEP = 0.25e-9
COUNT = 2 ** 16


def flat(density):
    return np.array([1e3, 1e10]), np.array([density, density])


def band_power(values, low, high):
    spectrum = np.abs(np.fft.rfft(values)) ** 2
    bins = np.fft.rfftfreq(len(values), STEP)
    return spectrum[(bins >= low) & (bins < high)].sum()


def test_a_flat_spectrum_gives_its_rms():
    values = noise_record.record(*flat(10e-9), COUNT, STEP, 50e3, seed=3)
    expected = 10e-9 * np.sqrt(0.5 / STEP - 50e3)
    assert np.std(values) == pytest.approx(expected, rel=0.02)
    assert np.mean(values) == pytest.approx(0.0, abs=0.02 * expected)


def test_two_levels_share_the_power_as_their_densities():
    frequencies = np.array([1e3, 99.9e6, 100.1e6, 1e10])
    densities = np.array([20e-9, 20e-9, 10e-9, 10e-9])
    values = noise_record.record(frequencies, densities, COUNT, STEP, 1e6, seed=4)
    low = band_power(values, 1e6, 99e6)
    high = band_power(values, 101e6, 2e9)
    expected = (20.0 ** 2 * 98e6) / (10.0 ** 2 * 1899e6)
    assert low / high == pytest.approx(expected, rel=0.05)
    # the lowest frequency is cut, and the level below 100 MHz is the larger one, not the smaller
    assert band_power(values, 0.0, 0.99e6) == pytest.approx(0.0, abs=1e-12 * low)
    reversed_values = noise_record.record(frequencies, densities[::-1], COUNT, STEP, 1e6, seed=4)
    assert band_power(reversed_values, 1e6, 99e6) < band_power(reversed_values, 101e6, 2e9) / 10


def test_a_seed_gives_one_record():
    first = noise_record.record(*flat(1e-8), 1024, STEP, 50e6, seed=7)
    again = noise_record.record(*flat(1e-8), 1024, STEP, 50e6, seed=7)
    other = noise_record.record(*flat(1e-8), 1024, STEP, 50e6, seed=8)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_band_rms_of_a_flat_spectrum():
    assert noise_record.band_rms(*flat(10e-9), 1e5, 1e9) == pytest.approx(10e-9 * np.sqrt(1e9 - 1e5), rel=1e-6)
    # a density that falls as 1/f gives ln(high/low) in power, not high - low
    frequencies = np.geomspace(1e3, 1e9, 50)
    assert noise_record.band_rms(frequencies, 1e-6 / np.sqrt(frequencies), 1e4, 1e8) == pytest.approx(
        1e-6 * np.sqrt(np.log(1e4)), rel=1e-3)


def test_records_outside_their_range_fail():
    with pytest.raises(noise_record.RecordError):
        noise_record.record(*flat(1e-8), 1023, STEP, 50e3, seed=1)
    with pytest.raises(noise_record.RecordError):
        noise_record.record(*flat(1e-8), 1024, STEP, 3e9, seed=1)
    with pytest.raises(noise_record.RecordError):
        noise_record.record(*flat(1e-8), 1024, 0.0, 50e3, seed=1)
    with pytest.raises(noise_record.RecordError):
        noise_record.record(np.array([1e6, 1e9]), np.array([1e-8, 1e-8]), COUNT, STEP, 50e3, seed=1)


def write(tmp_path, text):
    path = tmp_path / "spectrum.txt"
    path.write_text(text)
    return str(path)


def test_spectrum_files_are_read_or_refused(tmp_path):
    frequencies, densities = noise_record.read_spectrum(write(tmp_path, " 1.0e+04  2.0e-08\n 1.0e+05 1.0e-08\n\n"))
    assert list(frequencies) == [1e4, 1e5]
    assert list(densities) == [2e-8, 1e-8]
    for text in ("", "1e4 2e-8\n", "1e4 2e-8\n1e5 x\n", "1e4 2e-8 3\n1e5 1e-8\n", "1e5 2e-8\n1e4 1e-8\n",
                 "1e4 -2e-8\n1e5 1e-8\n", "1e4 nan\n1e5 1e-8\n"):
        with pytest.raises(noise_record.RecordError):
            noise_record.read_spectrum(write(tmp_path, text))
    with pytest.raises(noise_record.RecordError):
        noise_record.read_spectrum(str(tmp_path / "missing.txt"))


def test_records_are_written_as_columns(tmp_path):
    path = tmp_path / "records.txt"
    noise_record.write_records(str(path), STEP, [np.array([1.0, 2.0]), np.array([-1.0, 0.5])])
    assert path.read_text().splitlines() == ["2 0.25", "1.000000e+00 -1.000000e+00", "2.000000e+00 5.000000e-01"]
    with pytest.raises(noise_record.RecordError):
        noise_record.write_records(str(path), STEP, [np.zeros(2), np.zeros(3)])
