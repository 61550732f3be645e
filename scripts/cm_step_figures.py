#!/usr/bin/env python3
"""Figures of the common-mode step at forced codes: the step's differential gain, its prediction
(1 - k)dR - k dP from the run's capacitor values with k from the move of x, and the fixed
capacitance difference at x that the step sees."""
import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ratio_from_caps  # noqa: E402

CODES = (0, 16, 31)
BEFORE = (7, 8, 9)
AFTER = (11, 12, 13)


class StepError(Exception):
    pass


def read_samples(path):
    """{(code, sample): (held vd, x common mode)} from 'code sample vd x' lines."""
    samples = {}
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise StepError(str(error))
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise StepError(f"{path}:{number}: expected 'code sample vd x'")
        try:
            code, sample = int(float(fields[0])), int(float(fields[1]))
            held, common = float(fields[2]), float(fields[3])
        except ValueError:
            raise StepError(f"{path}:{number}: not a number")
        if not (math.isfinite(held) and math.isfinite(common)):
            raise StepError(f"{path}:{number}: not finite")
        samples[(code, sample)] = (held, common)
    return samples


def mean_of(samples, code, indices, column):
    try:
        return sum(samples[(code, index)][column] for index in indices) / len(indices)
    except KeyError as error:
        raise StepError(f"no sample {error.args[0]}")


def figures(samples, values, step):
    """Per code: measured and predicted gain in percent of the step, k, and the fixed difference in fF."""
    result = {}
    worst_error, worst_fixed = 0.0, 0.0
    fixed_array = ratio_from_caps.fixed_difference(values)
    for code in CODES:
        gain = 100.0 * (mean_of(samples, code, AFTER, 0) - mean_of(samples, code, BEFORE, 0)) / step
        k = -(mean_of(samples, code, AFTER, 1) - mean_of(samples, code, BEFORE, 1)) / step
        if not 0.2 < k < 0.8:
            raise StepError(f"code {code}: x moved by {k:.3f} of the step, not a hold")
        _, cf = ratio_from_caps.side_caps(values, "n", code)
        _, _, mismatch = ratio_from_caps.ratio_mismatch(values, code)
        predicted = (1.0 - k) * mismatch - k * 100.0 * fixed_array / cf
        fixed = ((1.0 - k) * mismatch - gain) / (100.0 * k) * cf
        result[f"cm_gain_pct_code{code}"] = gain
        result[f"predicted_pct_code{code}"] = predicted
        result[f"k_code{code}"] = k
        result[f"fixed_diff_ff_code{code}"] = fixed * 1e15
        if abs(gain - predicted) > abs(worst_error):
            worst_error = gain - predicted
        if abs(fixed) > abs(worst_fixed):
            worst_fixed = fixed
    result["prediction_error_pct"] = abs(worst_error)
    result["fixed_diff_ff"] = abs(worst_fixed) * 1e15
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--step", type=float, default=50e-3, help="common-mode step, V")
    args = parser.parse_args(argv)
    try:
        samples = read_samples(os.path.join(args.folder, "cm_samples.txt"))
        with open(os.path.join(args.folder, "cap_values.txt")) as handle:
            values = ratio_from_caps.read_values(handle.readlines())
        ratio_from_caps.check_complete(values)
        result = figures(samples, values, args.step)
    except (OSError, StepError, ratio_from_caps.CapError) as error:
        print(f"cm_step_figures: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
