#!/usr/bin/env python3
"""Offset, gain error and aperture delay of the held samples of the func bench.

The held output is fitted as held = offset + (1 + gain_error) * vin(t_edge - delay), linearised
as held = a + b * vin + c * slope, so delay = -c / b. A positive delay means that the held output
matches the input at an instant before the edge time written in the record.
"""
import argparse
import math
import os
import sys

import numpy as np

COLUMNS = ["edge_s", "vin_v", "slope_v_per_s", "held_v"]
UNKNOWNS = 3


class RecordError(Exception):
    pass


def read_record(path):
    rows = []
    header = None
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                fields = line.split()
                if not fields:
                    continue
                if header is None:
                    if fields != COLUMNS:
                        raise RecordError(f"{path}:{number}: expected the header {' '.join(COLUMNS)}")
                    header = fields
                    continue
                if len(fields) != len(COLUMNS):
                    raise RecordError(f"{path}:{number}: expected {len(COLUMNS)} numbers")
                try:
                    values = [float(field) for field in fields]
                except ValueError:
                    raise RecordError(f"{path}:{number}: not a number")
                if not all(math.isfinite(value) for value in values):
                    raise RecordError(f"{path}:{number}: value is not finite")
                rows.append(values)
    except OSError as error:
        raise RecordError(str(error))
    if header is None:
        raise RecordError(f"{path}: empty record")
    return np.array(rows).reshape(-1, len(COLUMNS))


def fit(record):
    if len(record) <= UNKNOWNS:
        raise RecordError(f"{len(record)} samples, the fit needs more than {UNKNOWNS}")
    vin = record[:, 1]
    slope = record[:, 2]
    held = record[:, 3]
    matrix = np.column_stack([np.ones_like(vin), vin, slope])

    # columns differ by six decades (volts against volts per second), so rank is judged on unit columns
    norms = np.linalg.norm(matrix, axis=0)
    if np.any(norms == 0.0):
        raise RecordError("singular fit: a column of the record is all zero")
    singular = np.linalg.svd(matrix / norms, compute_uv=False)
    if singular[-1] < 1e-9 * singular[0]:
        raise RecordError("singular fit: input and slope do not separate offset, gain and delay")
    scaled, _, _, _ = np.linalg.lstsq(matrix / norms, held, rcond=None)
    offset, gain, slope_term = scaled / norms
    if gain <= 0.0:
        raise RecordError(f"gain of {gain:.4g}, the output does not follow the input")

    residual = held - matrix @ np.array([offset, gain, slope_term])
    return {
        "offset_mv": offset * 1e3,
        "gain_error_pct": (gain - 1.0) * 100.0,
        "aperture_delay_ns": -slope_term / gain * 1e9,
        "residual_mv": float(np.max(np.abs(residual))) * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", nargs="?", help="held_samples.txt of one run of the func bench")
    parser.add_argument("--count", type=int, default=16, help="samples the record must hold")
    args = parser.parse_args(argv)
    path = args.record or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "held_samples.txt")
    try:
        record = read_record(path)
        if len(record) != args.count:
            raise RecordError(f"{path}: {len(record)} samples, expected {args.count}")
        result = fit(record)
    except RecordError as error:
        print(f"func_fit: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {result['offset_mv']:.4f}")
    print(f"gain_error_pct = {result['gain_error_pct']:.4f}")
    print(f"aperture_delay_ns = {result['aperture_delay_ns']:.4f}")
    print(f"residual_mv = {result['residual_mv']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
