#!/usr/bin/env python3
"""Gaussian noise records shaped by a .noise spectrum, one value a time step, for the meter of the model's
tester runs."""
import argparse
import math
import sys

import numpy as np


class RecordError(Exception):
    pass


def read_spectrum(path):
    """Frequencies in Hz and output noise densities in V/rtHz, as ngspice's wrdata writes onoise_spectrum."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(str(error))
    frequencies = []
    densities = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise RecordError(f"{path}:{number}: expected a frequency and a density")
        try:
            frequency, density = float(words[0]), float(words[1])
        except ValueError:
            raise RecordError(f"{path}:{number}: '{line.strip()}' is not two numbers")
        if not (math.isfinite(frequency) and math.isfinite(density)) or frequency <= 0.0 or density < 0.0:
            raise RecordError(f"{path}:{number}: frequency {words[0]} and density {words[1]} are out of range")
        frequencies.append(frequency)
        densities.append(density)
    if len(frequencies) < 2:
        raise RecordError(f"{path} holds fewer than two points")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise RecordError(f"{path}: the frequencies do not rise")
    return np.array(frequencies), np.array(densities)


def density_at(frequencies, densities, points):
    """Density at each point, straight lines between the spectrum's points on log-log axes."""
    if points.min() < frequencies[0] or points.max() > frequencies[-1]:
        raise RecordError(f"the spectrum covers {frequencies[0]:g} to {frequencies[-1]:g} Hz, "
                          f"not {points.min():g} to {points.max():g} Hz")
    floor = 1e-30
    return np.exp(np.interp(np.log(points), np.log(frequencies), np.log(np.maximum(densities, floor))))


def band_rms(frequencies, densities, low, high):
    """rms of the spectrum from low to high Hz, integrated on log-log segments by the trapezoid rule on a
    fine grid."""
    grid = np.geomspace(low, high, 4000)
    power = density_at(frequencies, densities, grid) ** 2
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2.0 * np.diff(grid))))


def record(frequencies, densities, count, step, low, seed):
    """count values at step seconds whose one-sided spectrum follows the densities from low Hz to the
    record's Nyquist frequency. Each frequency bin of the record gets a complex Gaussian amplitude with the
    power of the spectrum over the bin; bins under low are left out."""
    if count < 4 or count % 2:
        raise RecordError(f"a record needs an even number of at least 4 values, not {count}")
    if not step > 0.0:
        raise RecordError(f"time step {step} is not positive")
    nyquist = 0.5 / step
    if not 0.0 < low < nyquist:
        raise RecordError(f"the lowest frequency {low:g} Hz lies outside 0 to {nyquist:g} Hz")
    spacing = 1.0 / (count * step)
    bins = np.arange(count // 2 + 1) * spacing
    used = (bins >= low) & (bins < nyquist)
    if not used.any():
        raise RecordError(f"no bin of a {count * step:g} s record lies between {low:g} and {nyquist:g} Hz")
    generator = np.random.default_rng(seed)
    amplitude = np.zeros(bins.size)
    amplitude[used] = density_at(frequencies, densities, bins[used]) * math.sqrt(spacing / 4.0)
    spectrum = amplitude * (generator.standard_normal(bins.size) + 1j * generator.standard_normal(bins.size))
    # irfft divides by count, and each bin k stands for the pair k and count - k
    return np.fft.irfft(spectrum * count, n=count)


def write_records(path, step, columns):
    lengths = {len(column) for column in columns}
    if len(lengths) != 1:
        raise RecordError("the records differ in length")
    with open(path, "w") as handle:
        handle.write(f"{len(columns[0])} {step * 1e9:.6g}\n")
        for values in zip(*columns):
            handle.write(" ".join(f"{value:.6e}" for value in values) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spectrum", nargs="+", help="one spectrum a column")
    parser.add_argument("--out", required=True)
    parser.add_argument("--count", type=int, default=2 ** 16)
    parser.add_argument("--step", type=float, default=0.25e-9)
    parser.add_argument("--low", type=float, default=50e3)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        columns = []
        for index, path in enumerate(args.spectrum):
            frequencies, densities = read_spectrum(path)
            columns.append(record(frequencies, densities, args.count, args.step, args.low, args.seed + index))
        write_records(args.out, args.step, columns)
    except RecordError as error:
        print(f"noise_record: {error}", file=sys.stderr)
        return 1
    for path, column in zip(args.spectrum, columns):
        print(f"{path}: {1e6 * float(np.std(column)):.4g} uV rms")
    return 0


if __name__ == "__main__":
    sys.exit(main())
