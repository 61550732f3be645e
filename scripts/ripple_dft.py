#!/usr/bin/env python3
"""Ripple rejection from held samples: a single-bin DFT over whole ripple periods."""
import argparse
import math
import os
import sys


class RecordError(Exception):
    pass


def read_windows(path):
    windows = {}
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise RecordError(str(error))
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise RecordError(f"{path}:{number}: expected 'window time value'")
        try:
            time, value = float(fields[1]), float(fields[2])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number")
        if not (math.isfinite(time) and math.isfinite(value)):
            raise RecordError(f"{path}:{number}: not finite")
        windows.setdefault(fields[0], []).append((time, value))
    return windows


def tone_amplitude(samples, frequency):
    """Peak amplitude at frequency; the record must span whole periods at even spacing."""
    if len(samples) < 4:
        raise RecordError(f"{len(samples)} samples are too few")
    times = [time for time, _ in samples]
    step = (times[-1] - times[0]) / (len(times) - 1)
    if step <= 0 or any(abs(later - earlier - step) > 1e-3 * step for earlier, later in zip(times, times[1:])):
        raise RecordError("samples are not evenly spaced in time")
    periods = len(samples) * step * frequency
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise RecordError(f"the record spans {periods:.4f} periods, not a whole number")
    mean = sum(value for _, value in samples) / len(samples)
    real = sum((value - mean) * math.cos(2 * math.pi * frequency * time) for time, value in samples)
    imaginary = sum((value - mean) * math.sin(2 * math.pi * frequency * time) for time, value in samples)
    return 2.0 * math.hypot(real, imaginary) / len(samples)


# the paths of ripple, each in its own window of the record
PATHS = ("supply", "cm", "both")


def figures(windows, frequency, ripple_peak, paths=PATHS):
    """Floor, and the rejection and held ripple of each path, from windows of equal length."""
    for name in ("floor",) + tuple(paths):
        if name not in windows:
            raise RecordError(f"no '{name}' window in the record")
    result = {"floor_uv": tone_amplitude(windows["floor"], frequency) * 1e6}
    for path in paths:
        if len(windows[path]) != len(windows["floor"]):
            raise RecordError(f"the floor and {path} windows differ in length")
        ripple = tone_amplitude(windows[path], frequency)
        # below a nanovolt the record holds only rounding, not a rejected ripple
        if ripple < 1e-9:
            raise RecordError(f"no ripple in the held output of the {path} window")
        result[f"rejection_{path}_db"] = 20.0 * math.log10(ripple_peak / ripple)
        result[f"ripple_{path}_uv"] = ripple * 1e6
    return result


def rejections(result, paths=PATHS):
    return [result[f"rejection_{path}_db"] for path in paths]


def print_figures(result, paths=PATHS, digits=4):
    """Every figure, then rejection_db once for each path, so that a row on it judges them all."""
    for name, value in result.items():
        print(f"{name} = {value:.{digits}f}")
    for value in rejections(result, paths):
        print(f"rejection_db = {value:.{digits}f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?")
    parser.add_argument("--frequency", type=float, default=1e6)
    parser.add_argument("--ripple-peak", type=float, default=25e-3, help="peak of the applied ripple, V")
    args = parser.parse_args(argv)
    path = args.record or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "ripple_samples.txt")
    try:
        result = figures(read_windows(path), args.frequency, args.ripple_peak)
    except RecordError as error:
        print(f"ripple_dft: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
