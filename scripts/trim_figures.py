#!/usr/bin/env python3
"""Figures of the trim bench from the files its deck writes in the run folder:
ratio mismatch after trim and at mid code from the MIM values, the rejection of
each ripple path and the floor of the held-sample DFT, and the FGMT's error on
e_p - e_n against the same difference from the MIM values."""
import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ratio_from_caps  # noqa: E402
import ripple_dft  # noqa: E402
from caparray_sizes import SIDE_P_CODE  # noqa: E402


class TrimError(Exception):
    pass


def read_code(path):
    try:
        with open(path) as handle:
            text = handle.read().split()
    except OSError as error:
        raise TrimError(str(error))
    if len(text) != 1:
        raise TrimError(f"{path}: expected one code")
    try:
        value = float(text[0])
    except ValueError:
        raise TrimError(f"{path}: '{text[0]}' is not a code")
    if value != int(value):
        raise TrimError(f"{path}: code {value} is not a whole number")
    return int(value)


def read_ratio_errors(lines):
    """e_p and e_n at mid code, in percent, as the tester prints them."""
    found = {}
    for line in lines:
        match = re.match(r"^\s*fgmt_e_([a-z]+)_pct\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1) not in ("p", "n"):
            continue
        side = match.group(1)
        if side in found:
            raise TrimError(f"fgmt_e_{side}_pct is printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise TrimError(f"fgmt_e_{side}_pct: '{match.group(2)}' is not a number")
        if not math.isfinite(value):
            raise TrimError(f"fgmt_e_{side}_pct is {value}")
        found[side] = value
    for side in ("p", "n"):
        if side not in found:
            raise TrimError(f"the log holds no fgmt_e_{side}_pct")
    return found["p"], found["n"]


def figures(folder, ripple_peak=25e-3, frequency=1e6, windows=True):
    try:
        with open(os.path.join(folder, "cap_values.txt")) as handle:
            values = ratio_from_caps.read_values(handle.readlines())
        code = read_code(os.path.join(folder, "trim_code.txt"))
        _, _, residual = ratio_from_caps.ratio_mismatch(values, code)
        _, _, mid_code = ratio_from_caps.ratio_mismatch(values, SIDE_P_CODE)
        caps_error = 100 * (ratio_from_caps.ratio_error(values, "p", SIDE_P_CODE)
                            - ratio_from_caps.ratio_error(values, "n", SIDE_P_CODE))
        held = {}
        if windows:
            held = ripple_dft.figures(ripple_dft.read_windows(os.path.join(folder, "ripple_samples.txt")),
                                        frequency, ripple_peak)
        with open(os.path.join(folder, "run.log")) as handle:
            error_p, error_n = read_ratio_errors(handle.readlines())
    except (OSError, ratio_from_caps.CapError, ripple_dft.RecordError) as error:
        raise TrimError(str(error))
    result = {
        "residual_pct": abs(residual),
        "residual_signed_pct": residual,
        "mid_code_pct": abs(mid_code),
        "mid_code_signed_pct": mid_code,
        "fgmt_error_pct": error_p - error_n - caps_error,
    }
    result.update(held)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--no-ripple", action="store_true", help="a run that stops once the code is written")
    args = parser.parse_args(argv)
    try:
        result = figures(args.folder, windows=not args.no_ripple)
    except TrimError as error:
        print(f"trim_figures: {error}", file=sys.stderr)
        return 1
    ripple_dft.print_figures(result, paths=() if args.no_ripple else ripple_dft.PATHS, digits=6)
    return 0


if __name__ == "__main__":
    sys.exit(main())
