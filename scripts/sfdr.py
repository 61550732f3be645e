#!/usr/bin/env python3
"""SFDR of a coherently sampled tone from a file of held samples.

Each line of the input holds a sample time and a value. The record must hold
exactly the expected number of samples, one sample period apart, and the tone must
sit on one bin, so no window is applied.
"""
import argparse
import math
import os
import sys

import numpy as np


PERIOD = 200e-9
# ngspice echoes six digits, so a time can be 0.05 ns off
PERIOD_TOLERANCE = 0.01


class RecordError(Exception):
    pass


def read_samples(path, count, period=PERIOD):
    if not period > 0.0:
        raise RecordError(f"sample period {period} s")
    times, values = [], []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                if not line.strip():
                    continue
                fields = line.split()
                if len(fields) != 2:
                    raise RecordError(f"{path}:{number}: expected 'time value'")
                try:
                    value = float(fields[1])
                    time = float(fields[0])
                except ValueError:
                    raise RecordError(f"{path}:{number}: not a number")
                if not (math.isfinite(value) and math.isfinite(time)):
                    raise RecordError(f"{path}:{number}: not finite")
                if times and abs(time - times[-1] - period) > PERIOD_TOLERANCE * period:
                    raise RecordError(f"{path}:{number}: {time:.6g} s follows {times[-1]:.6g} s, "
                                      f"not one period of {period:.6g} s later")
                times.append(time)
                values.append(value)
    except OSError as error:
        raise RecordError(str(error))
    if len(values) != count:
        raise RecordError(f"{path}: {len(values)} samples, expected {count}")
    return np.array(values)


def sfdr_dbc(samples, carrier_bin):
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    # a tone at Nyquist has no mirror bin, so its bin holds twice the usual magnitude
    if len(samples) % 2 == 0:
        spectrum[-1] *= 0.5
    power = spectrum ** 2
    if np.argmax(power[1:]) + 1 != carrier_bin:
        raise RecordError(f"largest bin is {np.argmax(power[1:]) + 1}, expected the carrier in bin {carrier_bin}")
    spurs = np.delete(power[1:], carrier_bin - 1)
    worst = spurs.max()
    if worst <= 0.0:
        raise RecordError("no spur above zero, the record is not a sampled signal")
    return 10.0 * math.log10(power[carrier_bin] / worst)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("samples", nargs="?", help="file of 'time value' lines")
    parser.add_argument("--count", type=int, default=64)
    parser.add_argument("--bin", type=int, default=31)
    parser.add_argument("--period", type=float, default=PERIOD, help="sample period, s")
    args = parser.parse_args(argv)
    path = args.samples or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "held_samples.txt")
    try:
        result = sfdr_dbc(read_samples(path, args.count, args.period), args.bin)
    except RecordError as error:
        print(f"sfdr: {error}", file=sys.stderr)
        return 1
    print(f"sfdr_dbc = {result:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
